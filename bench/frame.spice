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
.param qe = 0.3 lux0 = 2000 lux1 = 1000 lux2 = 3000 lux3 = {1000 * lux0}
* Read pixel's exposures: 10 us before read 1, 20 us before reads 2 and 3.
* Pixel 3 is lit 1000 times brighter than the read pixel before read 3 only.
.param t1on = 8u t1off = 18u t2on = 26.5u t2off = 46.5u t3on = 55u t3off = 75u
.param perlux = {1.602e-19 * 4.09e15 * 400e-12}
.param iphoto = {lux0 * qe * perlux}

* ---- start and row -----------------------------------------------------------
* Reads of row 0 at 0.5, 19, 47.5 and 76 us, then rows 1 and 2
Vstart starts 0 PWL(0 0 0.50u 0 0.502u {vddl} 0.6u {vddl} 0.602u 0
+ 19.0u 0 19.002u {vddl} 19.1u {vddl} 19.102u 0
+ 47.5u 0 47.502u {vddl} 47.6u {vddl} 47.602u 0
+ 76.0u 0 76.002u {vddl} 76.1u {vddl} 76.102u 0
+ 83.5u 0 83.502u {vddl} 83.6u {vddl} 83.602u 0
+ 91.0u 0 91.002u {vddl} 91.1u {vddl} 91.102u 0)
Rstart starts start 200
* One clock burst of 150 cycles a read
Vclk0 clk0 0 PULSE(0 {vddl} 0.2u 2n 2n 23n 50n 150)
Vclk1 clk1 clk0 PULSE(0 {vddl} 18.7u 2n 2n 23n 50n 150)
Vclk2 clk2 clk1 PULSE(0 {vddl} 47.2u 2n 2n 23n 50n 150)
Vclk3 clk3 clk2 PULSE(0 {vddl} 75.7u 2n 2n 23n 50n 150)
Vclk4 clk4 clk3 PULSE(0 {vddl} 83.2u 2n 2n 23n 50n 150)
Vclk5 clks clk4 PULSE(0 {vddl} 90.7u 2n 2n 23n 50n 150)
Rclk clks clk 200
Vrow0 row0s 0 PWL(0 0 83.0u 0 83.002u {vddl} 90.5u {vddl} 90.502u 0)
Vrow1 row1s 0 PWL(0 0 90.5u 0 90.502u {vddl})
Rrow0 row0s row0 200
Rrow1 row1s row1 200

* ---- light -------------------------------------------------------------------
Vlight0 light0 0 PWL(0 0 {t1on} 0 {t1on + 10n} 1 {t1off} 1 {t1off + 10n} 0
+ {t2on} 0 {t2on + 10n} 1 {t2off} 1 {t2off + 10n} 0
+ {t3on} 0 {t3on + 10n} 1 {t3off} 1 {t3off + 10n} 0)
Elight1 light1 0 light0 0 1
Elight2 light2 0 light0 0 1
Vlight3 light3 0 PWL(0 0 {t3on} 0 {t3on + 10n} 1 {t3off} 1 {t3off + 10n} 0)

* Charge of each exposure in electrons, as node voltages for the control block
Bn1 n1 0 V = {iphoto * (t1off - t1on) / 1.602e-19}
Bn2 n2 0 V = {iphoto * (t2off - t2on) / 1.602e-19}
Rq1 n1 0 1meg
Rq2 n2 0 1meg

.control
save v(vout) v(valid) v(pix0) v(pix1) v(pix2) v(pix3) v(ena) v(bota) v(clampa)
+ v(samplea) v(rna0) v(xcol.rn0) v(xcol.y) v(xcol.col) v(xcol.xtile.xpix0.x) v(n1) v(n2)
tran 5n 1.1m 0 50n uic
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

* ---- R2: release level, sleep margin and 1 ms drift of pixel 0 --------------
let gap = v(pix0) - v(xcol.xtile.xpix0.x)
meas tran tf3 when v(valid) = 0.6 fall = 3
* RSTN has ramped down 0.6 us after valid falls; the next exposure starts
* 1.1 us after it, so the level is taken in between
let trel = tf3 + 0.9u
meas tran release_v find gap at = $&trel
let release_mv = release_v * 1e3
meas tran margin min gap from = 100u to = 1.1m
let sleep_margin_mv = margin * 1e3
meas tran pstart find v(pix0) at = 100u
meas tran pend find v(pix0) at = 1.099m
let drift_mv = (pend - pstart) * 1e3
print release_mv sleep_margin_mv drift_mv

* ---- R3: a load pixel 1000 times brighter -----------------------------------
meas tran pix3_max_v max v(pix3) from = 0 to = 100u
let r3_shift_mv = abs(vout3 - vout2) * 1e3
print pix3_max_v r3_shift_mv

* ---- load pixels' disturbance during read 1, in the dark ---------------------
meas tran p1a find v(pix1) at = 18.9u
meas tran p1b find v(pix1) at = 26u
meas tran p2a find v(pix2) at = 18.9u
meas tran p2b find v(pix2) at = 26u
let disturb_mv = max(abs(p1b - p1a), abs(p2b - p2a)) * 1e3
print disturb_mv
.endc
.end
