frame: whole column with its sequencer, four photoconductors, three reads
* ==============================================================================
* frame.spice  whole-column reads through the sequencer
* ==============================================================================
.include readout.spice

.param vdd = 3.3 vddl = 1.2
* The 1 ms sleep drift is a few fA into a few fF: the default gmin of 1 pS
* across the clip diode and junctions alone would charge the node by
* hundreds of mV, so gmin is held at the specification's bound and abstol
* below it
.option gmin = 1e-15 abstol = 1e-15
.param qe = 0.3 lux0 = 2000 lux1 = 1000 lux2 = 1e6 lux3 = {1000 * lux0}
.param dark0 = 0.8f
* Reads start at t0, once the hold and clip references have settled from
* power-up
.param t0 = 20u
.csparam t0 = {t0}
* Read pixel's exposures: 10 us before read 1, 20 us before reads 2 and 3.
* Pixel 3 is lit 1000 times brighter than the read pixel before read 3 only.
* Pixel 2 is lit only after the last read of row 0 and clips before its own
* read, so its reset is a clipped neighbour's for pixel 0.
.param t1on = {t0 + 8u} t1off = {t0 + 18u} t2on = {t0 + 26.5u} t2off = {t0 + 46.5u}
+ t3on = {t0 + 55u} t3off = {t0 + 75u}
.param perlux = {1.602e-19 * 4.09e15 * 400e-12}
.param iphoto = {lux0 * qe * perlux}

* ---- start and row -----------------------------------------------------------
* From t0: a flush read of row 0 at 0.5 us, reads of row 0 at 19, 47.5 and
* 76 us, then rows 1 and 2
Vstart starts 0 PWL(0 0 {t0 + 0.50u} 0 {t0 + 0.502u} {vddl} {t0 + 0.6u} {vddl} {t0 + 0.602u} 0
+ {t0 + 19.0u} 0 {t0 + 19.002u} {vddl} {t0 + 19.1u} {vddl} {t0 + 19.102u} 0
+ {t0 + 47.5u} 0 {t0 + 47.502u} {vddl} {t0 + 47.6u} {vddl} {t0 + 47.602u} 0
+ {t0 + 76.0u} 0 {t0 + 76.002u} {vddl} {t0 + 76.1u} {vddl} {t0 + 76.102u} 0
+ {t0 + 84.0u} 0 {t0 + 84.002u} {vddl} {t0 + 84.1u} {vddl} {t0 + 84.102u} 0
+ {t0 + 92.0u} 0 {t0 + 92.002u} {vddl} {t0 + 92.1u} {vddl} {t0 + 92.102u} 0)
Rstart starts start 200
* One clock burst of 160 cycles a read
Vclk0 clk0 0 PULSE(0 {vddl} {t0 + 0.2u} 2n 2n 23n 50n 160)
Vclk1 clk1 clk0 PULSE(0 {vddl} {t0 + 18.7u} 2n 2n 23n 50n 160)
Vclk2 clk2 clk1 PULSE(0 {vddl} {t0 + 47.2u} 2n 2n 23n 50n 160)
Vclk3 clk3 clk2 PULSE(0 {vddl} {t0 + 75.7u} 2n 2n 23n 50n 160)
Vclk4 clk4 clk3 PULSE(0 {vddl} {t0 + 83.7u} 2n 2n 23n 50n 160)
Vclk5 clks clk4 PULSE(0 {vddl} {t0 + 91.7u} 2n 2n 23n 50n 160)
Rclk clks clk 200
Vrow0 row0s 0 PWL(0 0 {t0 + 83.0u} 0 {t0 + 83.002u} {vddl} {t0 + 90.5u} {vddl} {t0 + 90.502u} 0)
Vrow1 row1s 0 PWL(0 0 {t0 + 90.5u} 0 {t0 + 90.502u} {vddl})
Rrow0 row0s row0 200
Rrow1 row1s row1 200

* ---- light -------------------------------------------------------------------
Vlight0 light0 0 PWL(0 0 {t1on} 0 {t1on + 10n} 1 {t1off} 1 {t1off + 10n} 0
+ {t2on} 0 {t2on + 10n} 1 {t2off} 1 {t2off + 10n} 0
+ {t3on} 0 {t3on + 10n} 1 {t3off} 1 {t3off + 10n} 0)
Elight1 light1 0 light0 0 1
Vlight2 light2 0 PWL(0 0 {t0 + 83.4u} 0 {t0 + 83.41u} 1 {t0 + 91.9u} 1 {t0 + 91.91u} 0)
Vlight3 light3 0 PWL(0 0 {t3on} 0 {t3on + 10n} 1 {t3off} 1 {t3off + 10n} 0)

* Charge of each exposure in electrons, as node voltages for the control block
Bn1 n1 0 V = {iphoto * (t1off - t1on) / 1.602e-19}
Bn2 n2 0 V = {iphoto * (t2off - t2on) / 1.602e-19}
Rq1 n1 0 1meg
Rq2 n2 0 1meg

.control
save v(vout) v(valid) v(pix0) v(pix1) v(pix2) v(pix3) v(ena) v(bota) v(clampa)
+ v(samplea) v(rna0) v(xcol.rn0) v(xcol.y) v(xcol.col) v(xcol.xtile.xpix0_x) v(n1) v(n2)
+ v(rs0) v(lifta) v(xcol.vrst) v(xcol.vlift) v(xcol.vhold) v(xcol.vclip)
tran 5n 1.12m 0 50n uic
wrdata frame_wave.txt v(vout) v(pix0) v(xcol.col) v(xcol.y) v(ena) v(clampa) v(samplea) v(bota) v(xcol.rn0) v(valid)

* ---- reads: VOUT late in each Output phase, Y just before BOT opens ----------
meas tran tv1 when v(valid) = 0.6 rise = 1
meas tran tv2 when v(valid) = 0.6 rise = 2
meas tran tv3 when v(valid) = 0.6 rise = 3
meas tran tv4 when v(valid) = 0.6 rise = 4
meas tran tb1 when v(bota) = 0.6 fall = 1
meas tran tb2 when v(bota) = 0.6 fall = 2
meas tran tb3 when v(bota) = 0.6 fall = 3
let ts1 = tv1 + 400n
let ts2 = tv2 + 400n
let ts3 = tv3 + 400n
let ts4 = tv4 + 400n
let ty1 = tb1 - 10n
let ty2 = tb2 - 10n
let ty3 = tb3 - 10n
meas tran vout0 find v(vout) at = $&ts1
meas tran vout1 find v(vout) at = $&ts2
meas tran vout2 find v(vout) at = $&ts3
meas tran vout3 find v(vout) at = $&ts4
meas tran y0 find v(xcol.y) at = $&ty1
meas tran y1 find v(xcol.y) at = $&ty2
meas tran y2 find v(xcol.y) at = $&ty3

* ---- gain per electron, from the two exposures ------------------------------
meas tran n1 find v(n1) at = 1u
meas tran n2 find v(n2) at = 1u
let uv_per_e = (vout1 - vout2) / (n2 - n1) * 1e6
let dark_v = vout1 + (vout1 - vout2) / (n2 - n1) * n1
print uv_per_e dark_v vout0 vout1 vout2 vout3

* ---- R1: held output against Y before the bottom plate opened ---------------
let vy0 = vout0 - y0
let vy1 = vout1 - y1
let vy2 = vout2 - y2
let vout_y_mv = vy1 * 1e3
let vout_y_spread_mv = (max(max(vy0, vy1), vy2) - min(min(vy0, vy1), vy2)) * 1e3
print vout_y_mv vout_y_spread_mv

* ---- lifted reset: VRST at the reset sample and at release of read 3 ----------
* Both against VLIFT as the driver's hold capacitor took it, at the end of
* Flush; EN and VLIFT fall before the release. The reset sample is taken when
* SAMPLE opens, one cycle after BOT; the release ends when RSTS falls
meas tran tl3 when v(lifta) = 0.6 rise = 3
let tl3e = tl3 - 10n
meas tran vlift_flush find v(xcol.vlift) at = $&tl3e
let tsr3 = tb3 + 60n
meas tran vrst_sample find v(xcol.vrst) at = $&tsr3
meas tran trs3 when v(rs0) = 0.6 fall = 3
let trs3e = trs3 - 10n
meas tran vrst_end find v(xcol.vrst) at = $&trs3e
let vrst_sample_mv = (vrst_sample - vlift_flush) * 1e3
let vrst_release_mv = (vrst_end - vlift_flush) * 1e3

* ---- release level above X, its step, and the lowest level after the ---------
* neighbours' resets. HOLD has taken X to VHOLD 150 ns before the level is
* taken, and the next exposure starts 100 ns after it. Rows 1 and 2 are read
* after row 0, pixel 2 clipped by then, and the lowest level is taken over
* the millisecond after. X is probed by its name in the extracted tile.
let gap = v(pix0) - v(xcol.xtile.xpix0_x)
meas tran tf3 when v(valid) = 0.6 fall = 3
let trel = tf3 + 0.8u
meas tran release_v find gap at = $&trel
meas tran pix_rel find v(pix0) at = $&trel
meas tran hold_v find v(xcol.vhold) at = $&trel
let release_mv = release_v * 1e3
let step_mv = (vrst_end - pix_rel) * 1e3
let lift_mv = (vlift_flush - hold_v) * 1e3
let tp1 = t0 + 84.0u
let tp2 = t0 + 92.0u
let tlow = t0 + 100u
let tend = t0 + 1.099m
meas tran pix1_before_v find v(pix1) at = $&tp1
meas tran pix2_before_v find v(pix2) at = $&tp2
meas tran vclip_v find v(xcol.vclip) at = $&tp2
meas tran lowest min gap from = $&tlow to = $&tend
let above_x_mv = lowest * 1e3
meas tran pstart find v(pix0) at = $&tlow
meas tran pend find v(pix0) at = $&tend
let drift_mv = (pend - pstart) * 1e3
print vrst_sample_mv vrst_release_mv lift_mv release_mv step_mv
print pix1_before_v pix2_before_v vclip_v above_x_mv drift_mv

* ---- V5: the clipped neighbour's own read ends at full scale ------------------
* Pixel 2 sits clipped when row 2 is read, the sixth read
meas tran tv6 when v(valid) = 0.6 rise = 6
let ts6 = tv6 + 400n
meas tran clipped_vout_v find v(vout) at = $&ts6
print clipped_vout_v

* ---- R3: a load pixel 1000 times brighter -----------------------------------
meas tran pix3_max_v max v(pix3) from = 0 to = $&tlow
let r3_shift_mv = abs(vout3 - vout2) * 1e3
print pix3_max_v r3_shift_mv

* ---- load pixels' disturbance during read 1, in the dark ---------------------
* Taken once read 1 has ended: HOLD0's fall and rise couple into pixel 1's
* node and cancel, and the next exposure starts at t0 + 26.5 us
let td1 = t0 + 18.9u
let td2 = t0 + 26.45u
meas tran p1a find v(pix1) at = $&td1
meas tran p1b find v(pix1) at = $&td2
meas tran p2a find v(pix2) at = $&td1
meas tran p2b find v(pix2) at = $&td2
let disturb_mv = max(abs(p1b - p1a), abs(p2b - p2a)) * 1e3
print disturb_mv
.endc
.end
