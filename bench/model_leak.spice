model_leak: node current against PIX, hold level, clip level and film dark current
* ==============================================================================
* model_leak.spice  node current table and references for the model
* ==============================================================================
.include ../ip/pixtile.spice
.include ../ip/holdref.spice
.include photocond.spice

.param vdd = 3.3
* The clip level is taken at the cg bench's photocurrent (2000 lux, qe 0.3)
.param iclip = {2000 * 0.3 * 1.602e-19 * 4.09e15 * 400e-12}
.csparam iclip = {iclip}
* Release level and M1a's node-side diffusion, set by model.sh from the
* node bench and the simulated tile
.param vrelease = 0.3 m1a_ad = 0.102p m1a_pd = 1.28u
.csparam vrelease = {vrelease}

* ---- supplies and references ------------------------------------------------
Vdd  vdd 0 {vdd}
Xref vhold vclip vdd 0 holdref

* ---- integration: reset off, hold on, deselected ----------------------------
Rrstn rstn 0 1k
Rrsts rsts 0 1k
Rhold hold vdd 1k
Rselb selb vdd 1k
Rcol  col  vdd 1meg

* ---- read node --------------------------------------------------------------
* Pixel 0 is forced through Vstk, whose current is everything the node's own
* devices draw. Rforce opens for the clip run, where Iclip lights the node.
* The neighbours are held mid-range as in the leak bench.
Vsweep sweep 0 0.3
Rforce sweep mid 1
Vstk mid pix0 0
Iclip 0 pix0 dc 0
Vrest pix1 0 0.5
Vrest2 pix2 pix1 0
Vrest3 pix3 pix1 0
Xtile pix0 pix1 pix2 pix3 col rstn rstn rstn rstn rsts rsts rsts rsts
+ hold hold hold hold selb selb selb selb 0 vhold vclip 0 pixtile

* ---- lone M1a at the release level ------------------------------------------
* Reset off with X held at VHOLD. The far side takes the node side's diffusion,
* since the kit's model recomputes all four from w when as is left at zero.
Vlone lone 0 {vrelease}
XMlone lone 0 vhold 0 sg13_hv_nmos w=0.3u l=2u ad={m1a_ad} pd={m1a_pd}
+ as={m1a_ad} ps={m1a_pd}

* ---- film in the dark ---------------------------------------------------------
Vfilm film 0 0.3
Xfilm film dark 0 photocond
Rdark dark 0 1

* ---- starting levels of the hold reference ----------------------------------
* Copied from the leak bench: the nanoampere loops need a start near their
* settled levels at some supplies
.nodeset v(xref.bias_p)={vdd - 0.53} v(xref.bias_n)=0.39 v(xref.delta)=0.062
+ v(xref.split_gate)=0.67 v(xref.start)=0 v(xref.hold_gate)=0.59 v(xref.hold_split)=0.17
+ v(xref.amp_tail)={vdd - 0.85} v(xref.amp_mirror)=0.40 v(xref.divider4)={vdd * 7 / 11}
+ v(xref.clip_ref)={vdd * 7 / 11 - 0.92} v(xref.shunt_gate)=0.43 v(xref.sink_bias)=0.52
+ v(vhold)=0.18 v(vclip)={vdd * 7 / 11}

.option gmin=1e-18 abstol=1e-18 vntol=1e-12 reltol=1e-3

.control
set num_threads=1
op
let vhold_v = v(vhold)
let vclip_v = v(vclip)
let film_dark_a = i(vfilm)
print vhold_v vclip_v film_dark_a

* ---- lone M1a: junction and channel ------------------------------------------
* The junction is the model's drain-junction current. The channel figure is
* the rest of the drain current, which holds the compiled model's own 1 fS
* from drain to source as well as the channel proper (ids).
let node_device_fa = -i(vlone) * 1e15
let node_junction_fa = -@n.xmlone.nsg13_hv_nmos[ijd] * 1e15
let node_channel_fa = node_device_fa - node_junction_fa
let node_ids_fa = @n.xmlone.nsg13_hv_nmos[ids] * 1e15
print node_device_fa node_junction_fa node_channel_fa node_ids_fa

* ---- node current from 40 mV below VHOLD to 1.5 V ---------------------------
* One operating point a 20 mV step, each from the last, at abstol 1e-17 A as
* in the leak bench's sweep. Every point is echoed as a table row. Each op
* makes a new plot, so the loop keeps its state in shell variables.
option itl1=1000 abstol=1e-17
let start = vhold_v - 0.04
set vnode = $&start
set points = 0
while $vnode < 1.5
  alter vsweep dc = $vnode
  op
  let inode = i(vstk)
  echo "leak_row $points $vnode $&inode"
  let next = $vnode + 0.02
  set vnode = $&next
  let count = $points + 1
  set points = $&count
end
let leak_points = $points
print leak_points

* ---- tile's node current at the release level ----------------------------------
alter vsweep dc = $&vrelease
op
let node_fa = i(vstk) * 1e15
print node_fa

* ---- clip level: node floating, lit -------------------------------------------
alter rforce = 1e18
alter iclip dc = $&iclip
op
let clip_v = v(pix0)
print clip_v
.endc
.end
