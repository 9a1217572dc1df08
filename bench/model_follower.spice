model_follower: column line against the selected node, and its clamps
* ==============================================================================
* model_follower.spice  follower gain, offset and COL limits
* ==============================================================================
.include ../ip/column.spice
.include photocond.spice

.param vdd = 3.3 vddl = 1.2
* The script sets the reset level (VLIFT), the dark signal's level and the
* clip level from the node and leak benches. Select lifts the node, so the
* read's signal runs from the dark level up, not from the reset level.
.param vreset = 0.3 vdark = 0.45 vclipped = 2.6
.csparam vdark = {vdark}
.csparam vclipped = {vclipped}
.csparam vlogic = {vddl}

* ---- supplies ----------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}

* ---- Settle state: row 0 selected, awake, CLAMP, SAMPLE and BOT closed ----------
Vhigh high 0 {vddl}
Ren  high en 500
Rsel0 high sel0 500
Rsa  high sample 500
Rcl  high clamp 500
Rbot high bot 500
Rhd0 high hd0 500
Rhd1 high hd1 500
Rhd2 high hd2 500
Rhd3 high hd3 500
Rs1  0 sel1 500
Rs2  0 sel2 500
Rs3  0 sel3 500
Rn0  0 rn0 500
Rn1  0 rn1 500
Rn2  0 rn2 500
Rn3  0 rn3 500
Rr0  0 rs0 500
Rr1  0 rs1 500
Rr2  0 rs2 500
Rr3  0 rs3 500
Rli  0 lift 500
Vecl ecls 0 0
Rec  ecls ecl 500

* ---- nodes ---------------------------------------------------------------------
* The read node is forced; the deselected neighbours sit at the reset level
Vpix pix0 0 {vreset}
Vlight light 0 0
Xpc0 pix0 light 0 photocond
Vdark1 pix1 0 {vreset}
Vdark2 pix2 0 {vreset}
Vdark3 pix3 0 {vreset}

* A noiseless DC path for the lift level's hold capacitor, open while awake
Rh xcol.xdrv.vlift_held xcol.vlift 1e12

Xcol vdd vddl 0 vout pix0 pix1 pix2 pix3 en sel0 sel1 sel2 sel3
+ rn0 rn1 rn2 rn3 rs0 rs1 rs2 rs3 hd0 hd1 hd2 hd3 clamp sample bot ecl lift column
Cadc vout 0 2p

* ---- starting levels of the hold reference ----------------------------------
* As in the noise bench
.nodeset v(xcol.xhold.bias_p)={vdd - 0.53} v(xcol.xhold.bias_n)=0.39 v(xcol.xhold.delta)=0.062
+ v(xcol.xhold.split_gate)=0.67 v(xcol.xhold.start)=0 v(xcol.xhold.hold_gate)=0.59 v(xcol.xhold.hold_split)=0.17
+ v(xcol.xhold.amp_tail)={vdd - 0.85} v(xcol.xhold.amp_mirror)=0.40 v(xcol.xhold.divider4)={vdd * 7 / 11}
+ v(xcol.xhold.clip_ref)={vdd * 7 / 11 - 0.92} v(xcol.xhold.shunt_gate)=0.43 v(xcol.xhold.sink_bias)=0.52
+ v(xcol.vhold)=0.18 v(xcol.vclip)={vdd * 7 / 11}
.option itl1=1000

.control
set num_threads=1

* ---- chord from the dark level to 0.2 V above it ----------------------------
alter vpix dc = $&vdark
op
let value = v(xcol.col)
set col_low = $&value
let upper = vdark + 0.2
alter vpix dc = $&upper
op
let value = v(xcol.col)
set col_high = $&value

* ---- clipped node: the top of COL ------------------------------------------------
alter vpix dc = $&vclipped
op
let value = v(xcol.col)
set col_top = $&value

* ---- anti-eclipse: ECL high with the node clipped ---------------------------
alter vecl dc = $&vlogic
op
let value = v(xcol.col)
set col_ecl = $&value

let sf_gain = ($col_high - $col_low) / 0.2
let sf_offset_v = $col_low - sf_gain * vdark
let col_top_v = $col_top
let ecl_col_v = $col_ecl
print sf_gain sf_offset_v col_top_v ecl_col_v
.endc
.end
