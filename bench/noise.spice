noise: read noise estimate from .noise and the held capacitances
* ==============================================================================
* noise.spice  read noise estimate, pixel reset kT/C excluded
* ==============================================================================
.include ../ip/column.spice
.include photocond.spice

* The read node sits at the lifted reset level
.param vdd = 3.3 vddl = 1.2 vpix = 0.3

* ---- supplies ----------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vddl vddl 0 {vddl}

* ---- logic levels of the sampling state --------------------------------------
* Row 0 selected, awake, CLAMP open, SAMPLE and BOT closed
Vhigh high 0 {vddl}
Ren  high en 500
Rsel0 high sel0 500
Vsample samples 0 {vddl}
Rsa  samples sample 500
Rbot high bot 500
Rhd0 high hd0 500
Rhd1 high hd1 500
Rhd2 high hd2 500
Rhd3 high hd3 500
Vclamp clamps 0 0
Rcl  clamps clamp 500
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
Rec  0 ecl 500
Vlift lifts 0 0
Rli  lifts lift 500

* ---- read pixel at its reset level -------------------------------------------
* Held through a noiseless 1 Tohm, which leaves out the pixel's own reset kT/C
* (the figure excludes it) and lets an AC current into the node find the
* capacitance that the read sees, with the selected follower bootstrapping
* its gate
Vpix pixs 0 {vpix}
Rpix pixs pix0 1e12 noisy = 0
Ipix 0 pix0 dc 0 ac 1
Vlight light 0 0
* The film's 1.5 fF loads the read node; its dark current is held by Vpix
Xpc0 pix0 light 0 photocond
Vdark1 pix1 0 {vpix}
Vdark2 pix2 0 {vpix}
Vdark3 pix3 0 {vpix}

* Noiseless DC paths for the floating CDS nodes; 1 Tohm leaves the .ac and the
* noise bands untouched
Rx xcol.xcds.x xcol.vclamp 1e12 noisy = 0
Ry xcol.y xcol.vclamp 1e12 noisy = 0
Ix 0 xcol.xcds.x dc 0 ac 0
Iy 0 xcol.y dc 0 ac 0
* and for the held lift level while its switch is open
Rh xcol.xdrv.vlift_held xcol.vlift 1e12 noisy = 0

* Temperature as a node voltage, for kT/C
Btemp kelvin 0 V = temper + 273.15
Rtemp kelvin 0 1meg

* ---- column and converter load -----------------------------------------------
Xcol vdd vddl 0 vout pix0 pix1 pix2 pix3 en sel0 sel1 sel2 sel3
+ rn0 rn1 rn2 rn3 rs0 rs1 rs2 rs3 hd0 hd1 hd2 hd3 clamp sample bot ecl lift column
Cadc vout 0 2p

* ---- starting levels of the hold reference ----------------------------------
* The always-on reference runs on nanoamperes in two loops, and its operating
* point fails at some supplies unless ngspice starts near its settled levels
.nodeset v(xcol.xhold.bias_p)={vdd - 0.53} v(xcol.xhold.bias_n)=0.39 v(xcol.xhold.delta)=0.062
+ v(xcol.xhold.split_gate)=0.67 v(xcol.xhold.start)=0 v(xcol.xhold.hold_gate)=0.59 v(xcol.xhold.hold_split)=0.17
+ v(xcol.xhold.amp_tail)={vdd - 0.85} v(xcol.xhold.amp_mirror)=0.40 v(xcol.xhold.divider4)={vdd * 7 / 11}
+ v(xcol.xhold.clip_ref)={vdd * 7 / 11 - 0.92} v(xcol.xhold.shunt_gate)=0.43 v(xcol.xhold.sink_bias)=0.52
+ v(xcol.vhold)=0.18 v(xcol.vclip)={vdd * 7 / 11}
* The Output state's floating Y needs more operating-point iterations.
* The default gmin of 1 pS across the read node's junctions drives about
* 1.5 pA through the 1 Tohm hold, which lifts the node to 1.6 V and gives
* the clip diode a false shot noise, so gmin is kept at 1e-15 S
.option itl1=1000 gmin=1e-15

.control
set filetype = binary

* ---- sampling state: read gain, node capacitance, column noise --------------
op
let kt = 1.380649e-23 * v(kelvin)
let vlogic = v(vddl)
set kt = $&kt
set vlogic = $&vlogic
ac lin 1 10k 10k
let gain = abs(v(vout) / v(pix0))
let gcds = abs(v(xcol.y) / v(xcol.col))
set gain = $&gain
* Both samples of a read are taken with the row selected, and the node's
* charge is kept through select and deselect, so the gain per electron is
* that of the selected node, the follower bootstrapping part of its gate
let node_ff = 1 / (2 * pi * 10k * abs(v(pix0))) * 1e15
let uv_per_e = gain * 1.602e-19 / (node_ff * 1e-15) * 1e6
set node_ff = $&node_ff
set uv_per_e = $&uv_per_e
set gcds = $&gcds

* Capacitance held at X when CLAMP opens
alter @ipix[acmag] = 0
alter @ix[acmag] = 1
ac lin 1 100k 100k
let cx_ff = 1 / (2 * pi * 100k * abs(v(xcol.xcds.x))) * 1e15
set cx_ff = $&cx_ff

* Noise at COL from 84 kHz up, where the two samples of a read no longer
* cancel it: 1 / (2 pi 1.9 us), the 38 cycles from clamp release to sample.
* Each run writes its spectra, device by device, and ptc.noise_post
* integrates and groups them. ngspice's own per-device totals are not used:
* in the output state they come out orders of magnitude above the run's total
alter @ix[acmag] = 0
noise v(xcol.col) ipix dec 20 84k 1g 1
setplot previous
write noise_col.raw

* ---- clamp closed: the level that X keeps when CLAMP opens ------------------
* Sampled once, so nothing cancels it down to the 1 kHz floor of the estimate.
* Every run sees the bias filters settled, with their wake bypasses off. What
* the bypasses leave on the filter capacitors as they turn off, decaying until
* the samples, is not in this estimate
alter vclamp dc = $vlogic
op
noise v(xcol.xcds.x) ipix dec 20 1k 1g 1
setplot previous
write noise_x.raw

* ---- output state: held capacitance at Y and buffer noise --------------------
alter vclamp dc = 0
alter vsample dc = 0
alter @iy[acmag] = 1
op
ac lin 1 100k 100k
let cy_ff = 1 / (2 * pi * 100k * abs(v(xcol.y))) * 1e15
set cy_ff = $&cy_ff
alter @iy[acmag] = 0
noise v(vout) ipix dec 20 1k 1g 1
setplot previous
write noise_out.raw

* ---- lift level and VRST line -----------------------------------------------
* The release that starts an integration and the next reset sample each take
* the line's level, apart by the integration time, so both terms are counted
* from 10 Hz, twice, through the node's gain to the output. The held lift
* level is sampled when LIFT rises, with whatever noise the hold capacitor
* carries from VLIFT at that moment; the buffer's own noise is that of the
* line while lifted.
alter vclamp dc = 0
alter vsample dc = 0
op
noise v(xcol.xdrv.vlift_held) ipix dec 20 10 1g 1
setplot previous
write noise_vlift.raw

alter vlift dc = $vlogic
op
noise v(xcol.vrst) ipix dec 20 10 1g 1
setplot previous
write noise_vrst.raw

* ---- figures for the split ---------------------------------------------------
* The kT/C terms join the post's sum as printed here
let node_ff  = $node_ff
let cx_ff    = $cx_ff
let cy_ff    = $cy_ff
let uv_per_e = $uv_per_e
let gcds     = $gcds
let gain     = $gain
let clamp_uv = sqrt($kt / (cx_ff * 1e-15)) * 1e6
let hold_uv  = sqrt($kt / (cy_ff * 1e-15)) * 1e6
print node_ff cx_ff cy_ff uv_per_e gcds gain
print clamp_uv hold_uv
.endc
.end
