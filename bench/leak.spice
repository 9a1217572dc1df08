leak: integration-node leakage, stacked reset against a plain 3T pixel
* ==============================================================================
* leak.spice  stacked against plain reset leakage at 1.0 V
* ==============================================================================
.include ../ip/pixtile.spice
.include ../ip/holdref.spice

.param vdd = 3.3

* ---- plain 3T pixel, bench-local --------------------------------------------
* One reset device equal to M1a, sourced at the reset level, same clip diode,
* follower and electrode as the product pixel. Its node-side diffusion is the
* extracted M1a's (pixel 0, gate RSTN0, on PIX0): 0.102 um2 and 1.28 um,
* which the bench's post script checks against the simulated tile. The far
* side is given too, since the kit's model recomputes all four from w when as
* is left at zero.
.param plain_ad = 0.102p plain_pd = 1.28u
.subckt plainpix PIX COL SELB VRST VCLIP VSS
XM1  PIX  VSS  VRST VSS sg13_hv_nmos w=0.3u l=2u ad={plain_ad} pd={plain_pd}
+ as=0.102p ps=1.28u
XMsf VSS  PIX  S    S   sg13_hv_pmos w=0.6u l=0.5u
XMsel S   SELB COL  COL sg13_hv_pmos w=2u   l=0.4u
XMpark S  SELB VSS  VSS sg13_hv_nmos w=0.3u l=0.45u
XDclip PIX VCLIP dpantenna l=0.5u w=0.5u
XCel PIX VSS cparasitic c=2.5f
.ends plainpix

* ---- floor pixel: both reset paths removed ----------------------------------
.subckt floorpix PIX COL SELB VCLIP VSS
XMsf VSS  PIX  S    S   sg13_hv_pmos w=0.6u l=0.5u
XMsel S   SELB COL  COL sg13_hv_pmos w=2u   l=0.4u
XMpark S  SELB VSS  VSS sg13_hv_nmos w=0.3u l=0.45u
XDclip PIX VCLIP dpantenna l=0.5u w=0.5u
XCel PIX VSS cparasitic c=2.5f
.ends floorpix

* ---- supplies and references ------------------------------------------------
Vdd  vdd 0 {vdd}
Xref vhold vclip vdd 0 holdref

* ---- integration: reset off, hold on, deselected ----------------------------
Rrstn rstn 0 1k
Rrsts rsts 0 1k
Rhold hold vdd 1k
Rselb selb vdd 1k
Rcol  col  vdd 1meg

* Read pixel forced to 1.0 V, the plain and floor pixels with it. The other
* three are held mid-range, since nodes that
* float on fA leakage leave the operating point poorly conditioned
Vsweep sweep 0 1.0
Vstk pix0 sweep 0
Vrest pix1 0 0.5
Vrest2 pix2 pix1 0
Vrest3 pix3 pix1 0
Xtile pix0 pix1 pix2 pix3 col rstn rstn rstn rstn rsts rsts rsts rsts
+ hold hold hold hold selb selb selb selb 0 vhold vclip 0 pixtile

Epln pixp 0 sweep 0 1
Xplain pixp col selb 0 vclip 0 plainpix

Eflr pixf 0 sweep 0 1
Xfloor pixf col selb vclip 0 floorpix

* ---- starting levels of the hold reference ----------------------------------
* The always-on reference runs on nanoamperes in two loops, and its operating
* point fails at some supplies unless ngspice starts near its settled levels
.nodeset v(xref.bias_p)={vdd - 0.53} v(xref.bias_n)=0.39 v(xref.delta)=0.062
+ v(xref.split_gate)=0.67 v(xref.start)=0 v(xref.hold_gate)=0.59 v(xref.hold_split)=0.17
+ v(xref.amp_tail)={vdd - 0.85} v(xref.amp_mirror)=0.40 v(xref.divider4)={vdd * 7 / 11}
+ v(xref.clip_ref)={vdd * 7 / 11 - 0.92} v(xref.shunt_gate)=0.43 v(xref.sink_bias)=0.52
+ v(vhold)=0.18 v(vclip)={vdd * 7 / 11}

* abstol 1e-18 A lies well below the fA currents measured. Tighter current
* tolerances (abstol 1e-20 A, reltol 1e-4) stopped single operating points at
* 3.6 V in ways that changed from corner to corner.
.option gmin=1e-18 abstol=1e-18 vntol=1e-12 reltol=1e-3

.control
op
let i_plain   = -i(epln)
let i_stacked = -i(vstk)
let i_floor   = -i(eflr)
let vh = v(vhold)
let vhold_v    = vh
let plain_fa   = i_plain * 1e15
let stacked_fa = i_stacked * 1e15
let floor_fa   = i_floor * 1e15
let ratio      = i_plain / i_stacked
let floor_share = i_floor / i_plain
print vhold_v plain_fa stacked_fa floor_fa ratio floor_share

* Node-side diffusion of the plain device as the model instance holds it
let plain_ad_um2 = @n.xplain.xm1.nsg13_hv_nmos[ad] * 1e12
let plain_pd_um = @n.xplain.xm1.nsg13_hv_nmos[pd] * 1e6
print plain_ad_um2 plain_pd_um

* Reset-path current of the stacked pixel from 20 mV below VHOLD up to 1.28 V
* above it, one operating point a 20 mV step, each starting from the last: a
* .dc sweep loses its way between steps at these currents. The sweep runs at
* abstol 1e-17 A, a hundredth of the currents it reports: at 1e-18 A some
* steps on the extracted tile went to ngspice's transient fallback and came
* back unsettled. The plain and floor pixels follow the swept node, and the
* floor current is subtracted, which leaves M1a's own current and cancels the
* small error that an operating point leaves on every forced node alike.
option itl1=1000 abstol=1e-17
set vhold = $&vh
set low = 0
set peak = 0
foreach step -0.02 0 0.02 0.04 0.06 0.08 0.1 0.12 0.14 0.16 0.18 0.2 0.22 0.24 0.26 0.28 0.3 0.32 0.34 0.36 0.38 0.4 0.42 0.44 0.46 0.48 0.5 0.52 0.54 0.56 0.58 0.6 0.62 0.64 0.66 0.68 0.7 0.72 0.74 0.76 0.78 0.8 0.82 0.84 0.86 0.88 0.9 0.92 0.94 0.96 0.98 1 1.02 1.04 1.06 1.08 1.1 1.12 1.14 1.16 1.18 1.2 1.22 1.24 1.26 1.28
  let vnode = $vhold + $step
  alter vsweep dc = $&vnode
  op
  let istk = (i(eflr) - i(vstk)) * 1e15
  if $step < -0.015
    set low = $&istk
  end
  let larger = max(abs(istk), $peak)
  set peak = $&larger
end
let sweep_low_fa = $low
let sweep_peak_fa = $peak
print sweep_low_fa sweep_peak_fa
.endc
.end
