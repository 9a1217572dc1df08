dark100ms: 100 ms dark drift of a released pixel
* ==============================================================================
* dark100ms.spice  dark drift of pixel 0 after release
* ==============================================================================
.include ../readout.spice

.param vdd = 3.3 vddl = 1.2
.param qe = 0.3 lux0 = 0 lux1 = 0 lux2 = 0 lux3 = 0
* fA currents into a few fF over 100 ms: gmin at the specification's bound
.option gmin = 1e-15 abstol = 1e-15

* ---- read rows 0, 1 and 2, then sleep ----------------------------------------
* The neighbours' reads after pixel 0's release couple their 1.4 V falls into
* its electrode, so the drift starts from the lowest level it reaches
Vstart starts 0 PWL(0 0 0.50u 0 0.502u {vddl} 0.6u {vddl} 0.602u 0
+ 8.0u 0 8.002u {vddl} 8.1u {vddl} 8.102u 0
+ 15.5u 0 15.502u {vddl} 15.6u {vddl} 15.602u 0)
Rstart starts start 200
Vclk0 clk0 0 PULSE(0 {vddl} 0.2u 2n 2n 23n 50n 150)
Vclk1 clk1 clk0 PULSE(0 {vddl} 7.7u 2n 2n 23n 50n 150)
Vclk2 clks clk1 PULSE(0 {vddl} 15.2u 2n 2n 23n 50n 150)
Rclk clks clk 200
Vrow0 row0s 0 PWL(0 0 7.5u 0 7.502u {vddl} 15.0u {vddl} 15.002u 0)
Vrow1 row1s 0 PWL(0 0 15.0u 0 15.002u {vddl})
Rrow0 row0s row0 200
Rrow1 row1s row1 200
Rlight0 light0 0 1
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

.control
save v(pix0) v(valid) v(xcol.xtile.xpix0.x)
tran 5n 100m 0 20u uic

let gap = v(pix0) - v(xcol.xtile.xpix0.x)
meas tran tf1 when v(valid) = 0.6 fall = 1
let trel = tf1 + 2u
meas tran release_mv find gap at = $&trel
let release_mv = release_mv * 1e3
meas tran low_v min v(pix0) from = 25u to = 100m
meas tran margin min gap from = 25u to = 100m
let sleep_margin_mv = margin * 1e3
meas tran pend find v(pix0) at = 100m
let drift_mv = (pend - low_v) * 1e3
print release_mv sleep_margin_mv low_v drift_mv
.endc
.end
