frame: whole column with its sequencer, four photoconductors, three reads
* ==============================================================================
* frame.spice  whole-column reads through the sequencer
* ==============================================================================
.include readout.spice

.param vdd = 3.3 vddl = 1.2
* The read node is followed through 1 ms of sleep for its lowest level, where
* the default gmin of 1 pS across the clip diode and junctions alone would
* charge it by hundreds of mV, so gmin is held at the specification's bound.
* The bench gives no drift figure: the node's dark drift comes from the long
* dark run, at gmin 1e-18 S and abstol 1e-17 A
.option gmin = 1e-15 abstol = 1e-15
.param qe = 0.3 lux0 = 2000 lux1 = 1000 lux2 = 1e6 lux3 = {1000 * lux0}
.param dark0 = 0.8f
* Reads start at t0, once the hold and clip references have settled from
* power-up
.param t0 = 20u
.csparam t0 = {t0}
.csparam tclk = 50n
* Read pixel's exposures: 10 us before read 1, 20 us before reads 2 and 3.
* A read takes 147 cycles of 50 ns, so each read's HOLD rises about 7.35 us
* after its start, and the next exposure begins at least 300 ns later, once
* the release level is taken.
* Pixel 3 is lit 1000 times brighter than the read pixel before read 3 only.
* Pixel 2 is lit only after the last read of row 0 and clips before its own
* read, so its reset is a clipped neighbour's for pixel 0.
.param t1on = {t0 + 8u} t1off = {t0 + 18u} t2on = {t0 + 26.7u} t2off = {t0 + 46.7u}
+ t3on = {t0 + 56u} t3off = {t0 + 76u}
.csparam t3on = {t3on}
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

* ---- electrode coupling --------------------------------------------------------
* The extraction's 8 um halo sees no electrode pair, so the pairs of the 3 x 3
* array check (make coupling) are added here. Pixel 0 sits at the tile's lower
* left, pixel 1 to its right and pixel 2 above it; pixel 3 is its diagonal,
* with no coupling.
XKc01 pix0 pix1 cparasitic c=0.0220f
XKc02 pix0 pix2 cparasitic c=0.0327f
XKc13 pix1 pix3 cparasitic c=0.0327f
XKc23 pix2 pix3 cparasitic c=0.0220f

* Out of the tile, pixel 0 faces the upper-left pixel of the tile below (same
* column line) and the lower-right pixel of the tile to its left (the next
* column, on row 1's lines). The one below stands for a row read after row 0:
* it takes row 2's reset lines and is lit and clipped as pixel 2 is. Both stay
* deselected, which leaves their nodes, all that couples, as in a read. They
* reach the column's lines by their flattened names.
XKcs  pix0 pixs cparasitic c=0.0327f
XKcw  pix0 pixw cparasitic c=0.0043f
Xpixs pixs xcol.col xcol.rn2 xcol.rs2 xcol.hd2 vdd xcol.vrst xcol.vhold xcol.vclip 0 pixel
Xpixw pixw colw     xcol.rn1 xcol.rs1 xcol.hd1 vdd xcol.vrst xcol.vhold xcol.vclip 0 pixel
Rcolw colw 0 10meg
Xpcs pixs light2 0 photocond lux = {lux2} qe = {qe}
Xpcw pixw light1 0 photocond lux = {lux1} qe = {qe}

* Charge of each exposure in electrons, as node voltages for the control block
Bn1 n1 0 V = {iphoto * (t1off - t1on) / 1.602e-19}
Bn2 n2 0 V = {iphoto * (t2off - t2on) / 1.602e-19}
Rq1 n1 0 1meg
Rq2 n2 0 1meg

.control
save v(vout) v(valid) v(pix0) v(pix1) v(pix2) v(pix3) v(ena) v(bota) v(clampa)
+ v(samplea) v(rna0) v(xcol.rn0) v(xcol.y) v(xcol.col) v(xcol.xtile.xpix0_x) v(n1) v(n2)
+ v(rs0) v(lifta) v(xcol.vrst) v(xcol.vlift) v(xcol.vhold) v(xcol.vclip) v(hda0) v(hda2)
+ v(pixs) v(pixw)
tran 5n 1.12m 0 50n uic
wrdata frame_wave.txt v(vout) v(pix0) v(xcol.col) v(xcol.y) v(ena) v(clampa) v(samplea) v(bota) v(xcol.rn0) v(valid)

* ---- reads: VOUT late in each Output phase, Y just before BOT opens ----------
* Every instant is taken from the sequencer's own lines, and offsets are in
* clock cycles: Output lasts 10 cycles, so VOUT is read on its eighth
meas tran tv1 when v(valid) = 0.6 rise = 1
meas tran tv2 when v(valid) = 0.6 rise = 2
meas tran tv3 when v(valid) = 0.6 rise = 3
meas tran tv4 when v(valid) = 0.6 rise = 4
meas tran tb1 when v(bota) = 0.6 fall = 1
meas tran tb2 when v(bota) = 0.6 fall = 2
meas tran tb3 when v(bota) = 0.6 fall = 3
let ts1 = tv1 + 8 * tclk
let ts2 = tv2 + 8 * tclk
let ts3 = tv3 + 8 * tclk
let ts4 = tv4 + 8 * tclk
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
meas tran tsr3 when v(samplea) = 0.6 fall = 3
meas tran vrst_sample find v(xcol.vrst) at = $&tsr3
meas tran trs3 when v(rs0) = 0.6 fall = 3
let trs3e = trs3 - 10n
meas tran vrst_end find v(xcol.vrst) at = $&trs3e
let vrst_sample_mv = (vrst_sample - vlift_flush) * 1e3
let vrst_release_mv = (vrst_end - vlift_flush) * 1e3

* ---- release level above X, its step, and the lowest level after the ---------
* neighbours' resets. The level is taken 5 cycles after HOLD has taken X to
* VHOLD, and the next exposure starts later. Rows 1 and 2 are read after row
* 0, pixel 2 and the pixel below the tile clipped by then, and the lowest
* level is taken over the millisecond from 5 cycles after row 2's HOLD. X is
* probed by its name in the extracted tile.
let gap = v(pix0) - v(xcol.xtile.xpix0_x)
meas tran tf3 when v(valid) = 0.6 fall = 3
meas tran th3 when v(hda0) = 0.6 rise = 1 td = $&tf3
let trel = th3 + 5 * tclk
let texpose3 = t3on
let expose_after_release_ns = (texpose3 - trel) * 1e9
meas tran release_v find gap at = $&trel
meas tran pix_rel find v(pix0) at = $&trel
meas tran hold_v find v(xcol.vhold) at = $&trel
let release_mv = release_v * 1e3
let step_mv = (vrst_end - pix_rel) * 1e3
let lift_mv = (vlift_flush - hold_v) * 1e3
let tp1 = t0 + 84.0u
let tp2 = t0 + 92.0u
let trow2 = t0 + 92.0u
meas tran th_row2 when v(hda2) = 0.6 rise = 1 td = $&trow2
let tlow = th_row2 + 5 * tclk
let tend = t0 + 1.099m
meas tran pix1_before_v find v(pix1) at = $&tp1
meas tran pix2_before_v find v(pix2) at = $&tp2
meas tran vclip_v find v(xcol.vclip) at = $&tp2
meas tran lowest min gap from = $&tlow to = $&tend
let above_x_mv = lowest * 1e3
meas tran pixs_before_v find v(pixs) at = $&tp2
print vrst_sample_mv vrst_release_mv lift_mv release_mv step_mv expose_after_release_ns
print pix1_before_v pix2_before_v pixs_before_v vclip_v above_x_mv

* ---- V5: the clipped neighbour's own read ends at full scale ------------------
* Pixel 2 sits clipped when row 2 is read, the sixth read
meas tran tv6 when v(valid) = 0.6 rise = 6
let ts6 = tv6 + 8 * tclk
meas tran clipped_vout_v find v(vout) at = $&ts6
print clipped_vout_v

* ---- R3: a load pixel 1000 times brighter -----------------------------------
meas tran pix3_max_v max v(pix3) from = 0 to = $&tlow
let r3_shift_mv = abs(vout3 - vout2) * 1e3
print pix3_max_v r3_shift_mv

* ---- load pixels' disturbance during read 1, in the dark ---------------------
* Taken before read 1 and 4 cycles after its HOLD: HOLD0's fall and rise
* couple into pixel 1's node and cancel, and the next exposure starts later
let td1 = t0 + 18.9u
meas tran th2 when v(hda0) = 0.6 rise = 1 td = $&td1
let td2 = th2 + 4 * tclk
meas tran p1a find v(pix1) at = $&td1
meas tran p1b find v(pix1) at = $&td2
meas tran p2a find v(pix2) at = $&td1
meas tran p2b find v(pix2) at = $&td2
let disturb_mv = max(abs(p1b - p1a), abs(p2b - p2a)) * 1e3
print disturb_mv
.endc
.end
