dark100ms: 100 ms dark drift of a released pixel
* ==============================================================================
* dark100ms.spice  dark drift of pixel 0 after release
* ==============================================================================
.include ../readout.spice

.param vdd = 3.3 vddl = 1.2
.param qe = 0.3 lux0 = 0 lux1 = 0 lux2 = 0 lux3 = 0
.param dark0 = 0.8f
* fA currents into a few fF over 100 ms. At the specification's bound of
* 1e-15 S the clip diode's gmin alone feeds about 2 fA into the node, so the
* run takes gmin down to 1e-18, as the leak bench does. The drift is taken at
* an abstol of 1e-17 A, a hundredth of the node current it measures; the
* power-up and the reads stop the solver there (timestep too small), so they
* run at 1e-15 A and the tolerance tightens at 75 us, when the column sleeps.
.option gmin = 1e-18 abstol = 1e-15

* ---- read row 0 twice, then rows 1 and 2, then sleep ------------------------
* The first read flushes the node from power-up, and the release is taken from
* the second, once the references have settled. The neighbours' reads after
* it couple their falls into pixel 0's electrode, so the drift starts from
* the lowest level it reaches.
Vstart starts 0 PWL(0 0 0.50u 0 0.502u {vddl} 0.6u {vddl} 0.602u 0
+ 50.0u 0 50.002u {vddl} 50.1u {vddl} 50.102u 0
+ 58.0u 0 58.002u {vddl} 58.1u {vddl} 58.102u 0
+ 66.0u 0 66.002u {vddl} 66.1u {vddl} 66.102u 0)
Rstart starts start 200
Vclk0 clk0 0 PULSE(0 {vddl} 0.2u 2n 2n 23n 50n 160)
Vclk1 clk1 clk0 PULSE(0 {vddl} 49.7u 2n 2n 23n 50n 160)
Vclk2 clk2 clk1 PULSE(0 {vddl} 57.7u 2n 2n 23n 50n 160)
Vclk3 clks clk2 PULSE(0 {vddl} 65.7u 2n 2n 23n 50n 160)
Rclk clks clk 200
Vrow0 row0s 0 PWL(0 0 57.0u 0 57.002u {vddl} 64.5u {vddl} 64.502u 0)
Vrow1 row1s 0 PWL(0 0 64.5u 0 64.502u {vddl})
Rrow0 row0s row0 200
Rrow1 row1s row1 200
Rlight0 light0 0 1
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

.control
save v(pix0) v(valid) v(xcol.xtile.xpix0_x) v(xcol.vhold)
stop when time > 75u
tran 5n 100m 0 20u uic
delete all
option abstol = 1e-17
resume

* X is probed by its name in the extracted tile
let gap = v(pix0) - v(xcol.xtile.xpix0_x)
meas tran tf2 when v(valid) = 0.6 fall = 2
let trel = tf2 + 2u
meas tran release_v find gap at = $&trel
meas tran vhold_rel find v(xcol.vhold) at = $&trel
meas tran vhold_end find v(xcol.vhold) at = 100m
let release_mv = release_v * 1e3
meas tran low_v min v(pix0) from = 75u to = 100m
meas tran margin min gap from = 75u to = 100m
let sleep_margin_mv = margin * 1e3
* Drift from the level after the neighbours' reads, signed: the node's own
* junctions take it down, the film's dark current up
meas tran pstart find v(pix0) at = 75u
meas tran pend find v(pix0) at = 100m
let drift_mv = (pend - pstart) * 1e3
print release_mv sleep_margin_mv low_v drift_mv vhold_rel vhold_end
.endc
.end
