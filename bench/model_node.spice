model_node: reset, release and select levels and node capacitance of a lit pixel
* ==============================================================================
* model_node.spice  node levels and capacitance through sequenced reads
* ==============================================================================
.include readout.spice

.param vdd = 3.3 vddl = 1.2
* Only pixel 0 is lit, as in the cg bench
.param qe = 0.3 lux0 = 2000 lux1 = 0 lux2 = 0 lux3 = 0
.param dark0 = 0.8f
.param perlux = {1.602e-19 * 4.09e15 * 400e-12}
.param iphoto = {lux0 * qe * perlux}
.csparam iphoto = {iphoto}

* ---- reads ---------------------------------------------------------------------
* Read 1 flushes the node from power-up once the references have settled.
* Read 2 finds the node at the release level. The exposure between reads 2
* and 3 is deselected and 7.5 us long, which at about 6 fF takes the node
* about 0.2 V above the release level, the signal's own range.
.param t0 = 20u
.param ton = {t0 + 17.5u} toff = {t0 + 25u}
.csparam t0 = {t0}
.csparam ton = {ton}
.csparam toff = {toff}
Vstart starts 0 PWL(0 0 {t0 + 0.50u} 0 {t0 + 0.502u} {vddl} {t0 + 0.6u} {vddl} {t0 + 0.602u} 0
+ {t0 + 9.0u} 0 {t0 + 9.002u} {vddl} {t0 + 9.1u} {vddl} {t0 + 9.102u} 0
+ {t0 + 26.0u} 0 {t0 + 26.002u} {vddl} {t0 + 26.1u} {vddl} {t0 + 26.102u} 0)
Rstart starts start 200
Vclk0 clk0 0 PULSE(0 {vddl} {t0 + 0.2u} 2n 2n 23n 50n 160)
Vclk1 clk1 clk0 PULSE(0 {vddl} {t0 + 8.7u} 2n 2n 23n 50n 160)
Vclk2 clks clk1 PULSE(0 {vddl} {t0 + 25.7u} 2n 2n 23n 50n 160)
Rclk clks clk 200
Rrow0 0 row0 200
Rrow1 0 row1 200

Vlight0 light0 0 PWL(0 0 {ton} 0 {ton + 10n} 1 {toff} 1 {toff + 10n} 0)
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

.control
set num_threads=1
save v(pix0) v(en) v(clamp) v(sample) v(valid) v(xcol.vrst) v(xcol.col) v(xcol.y) v(vout)
tran 5n 54u 0 50n uic

* ---- lift and release, read 2 -------------------------------------------------
* The reset sample is taken on SAMPLE's fall with VRST lifted. RSTN falls
* five cycles after valid (Sleep and Park), and Hold ends 17 cycles after it.
* The release step is counted from the reset sample's level, so that it
* takes in the line's own move after EN falls
meas tran tsample when v(sample) = 0.6 fall = 2
meas tran vlift_v find v(xcol.vrst) at = $&tsample
meas tran reset_v find v(pix0) at = $&tsample
meas tran tsleep when v(valid) = 0.6 fall = 2
let tconnected = tsleep + 200n
let treleased = tsleep + 1.4u
meas tran connected_v find v(pix0) at = $&tconnected
meas tran release_v find v(pix0) at = $&treleased
let release_step_v = vlift_v - release_v

* ---- deselected capacitance from the exposure's charge ------------------------
* The light ramps over 10 ns at each end, so the charge is iphoto times the
* time between the ramps' midpoints, ton to toff
let tbefore = ton - 50n
let tafter = toff + 60n
meas tran before_v find v(pix0) at = $&tbefore
meas tran after_v find v(pix0) at = $&tafter
let node_desel_f = iphoto * (toff - ton) / (after_v - before_v)

* ---- select, dark (read 2) and lit (read 3) --------------------------------------
* Charge is kept across select, so the levels before wake and at CLAMP's fall
* give the selected capacitance from the deselected one
meas tran twake2 when v(en) = 0.6 rise = 2
meas tran tclamp2 when v(clamp) = 0.6 fall = 2
meas tran twake3 when v(en) = 0.6 rise = 3
meas tran tclamp3 when v(clamp) = 0.6 fall = 3
let tdesel2 = twake2 - 20n
let tdesel3 = twake3 - 20n
meas tran dark_desel_v find v(pix0) at = $&tdesel2
meas tran dark_sel_v find v(pix0) at = $&tclamp2
meas tran lit_desel_v find v(pix0) at = $&tdesel3
meas tran lit_sel_v find v(pix0) at = $&tclamp3
let select_step_v = dark_sel_v - dark_desel_v
let node_sel_f = node_desel_f * (lit_desel_v - dark_desel_v) / (lit_sel_v - dark_sel_v)

* ---- the chain on transistors, for comparison with the block benches ------------
meas tran col_dark find v(xcol.col) at = $&tclamp2
meas tran col_lit find v(xcol.col) at = $&tclamp3
meas tran tsample3 when v(sample) = 0.6 fall = 3
meas tran col_reset2 find v(xcol.col) at = $&tsample
meas tran col_reset3 find v(xcol.col) at = $&tsample3
meas tran tvalid3 when v(valid) = 0.6 rise = 3
let tout3 = tvalid3 + 400n
meas tran tvalid2 when v(valid) = 0.6 rise = 2
let tout2 = tvalid2 + 400n
meas tran y_dark find v(xcol.y) at = $&tout2
meas tran y_lit find v(xcol.y) at = $&tout3
meas tran vout_dark find v(vout) at = $&tout2
meas tran vout_lit find v(vout) at = $&tout3
let sf_chord = (col_lit - col_dark) / (lit_sel_v - dark_sel_v)
let cds_chord = (y_lit - y_dark) / ((col_reset3 - col_lit) - (col_reset2 - col_dark))
let buf_chord = (vout_lit - vout_dark) / (y_lit - y_dark)

let photo_a = iphoto
print photo_a vlift_v reset_v connected_v release_v release_step_v
print before_v after_v node_desel_f
print dark_desel_v dark_sel_v lit_desel_v lit_sel_v select_step_v node_sel_f
print col_dark col_lit col_reset2 col_reset3 y_dark y_lit vout_dark vout_lit
print sf_chord cds_chord buf_chord
.endc
.end
