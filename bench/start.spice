start-up of the bias and hold references after enable and a supply ramp
* ==============================================================================
* start.spice  reference start-up after enable and supply ramp
* ==============================================================================
.param vdd=3.3 vddl=1.2
.include ../ip/bias.spice
.include ../ip/holdref.spice

* ---- enable step at full supply -----------------------------------------------
VDDE   vdde    0       {vdd}
VENE   ene_s   0       pulse(0 {vdd} 5u 5n 5n 1 2)
VENBE  enbe_s  0       pulse({vdd} 0 5u 5n 5n 1 2)
RENE   ene_s   ene     1k
RENBE  enbe_s  enbe    1k

XBIASE ene enbe vbpe vbne vecle vclampe vlifte vdde 0 bias
XNE    nde   vbne  0    0    sg13_hv_nmos w=2u l=2u
VNE    vdde  nde   0
XPE    pde   vbpe  vdde vdde sg13_hv_pmos w=9u l=4u
VPE    pde   0     0
RCLE   vclampe cle 3k
XCCLE  cle   0     cparasitic c=2.8p
XCWE   vecle 0     cparasitic c=0.2p

* ---- slow supply ramp, enable tied high ---------------------------------------
VDDR   vddr_s  0       pwl(0 0 1u 0 101u {vdd})
RDDR   vddr_s  vddr    10
RENR   vddr    enr     10k
RENBR  enbr    0       10k

XBIASR enr enbr vbpr vbnr veclr vclampr vliftr vddr 0 bias
XNR    ndr   vbnr  0    0    sg13_hv_nmos w=2u l=2u
VNR    vddr  ndr   0
XPR    pdr   vbpr  vddr vddr sg13_hv_pmos w=9u l=4u
VPR    pdr   0     0
RCLR   vclampr clr 3k
XCCLR  clr   0     cparasitic c=2.8p
XCWR   veclr 0     cparasitic c=0.2p

* ---- hold references on the ramped supply -------------------------------------
* holdref carries its own line loads
XHOLD  vhold vclip vddr 0 holdref

.control
set num_threads=1
save i(vne) i(vpe) i(vnr) i(vpr) vhold vclip vclampe vclampr
tran 20n 300u

* ---- enable step --------------------------------------------------------------
let t1 = 6u
let tf = 299u
meas tran ine_1 find i(vne) at=t1
meas tran ine_f find i(vne) at=tf
meas tran ipe_1 find i(vpe) at=t1
meas tran ipe_f find i(vpe) at=tf
let rne = 1 - abs(ine_1 - ine_f)/abs(ine_f)
let rpe = 1 - abs(ipe_1 - ipe_f)/abs(ipe_f)
let ratio_en = min(rne, rpe)

* ---- supply ramp --------------------------------------------------------------
let t2 = 102u
meas tran inr_1 find i(vnr) at=t2
meas tran inr_f find i(vnr) at=tf
meas tran ipr_1 find i(vpr) at=t2
meas tran ipr_f find i(vpr) at=tf
let rnr = 1 - abs(inr_1 - inr_f)/abs(inr_f)
let rpr = 1 - abs(ipr_1 - ipr_f)/abs(ipr_f)
let ratio_ramp = min(rnr, rpr)

* ---- hold references ----------------------------------------------------------
meas tran vh_1 find v(vhold) at=t2
meas tran vh_f find v(vhold) at=tf
meas tran vc_1 find v(vclip) at=t2
meas tran vc_f find v(vclip) at=tf
let rvh = 1 - abs(vh_1 - vh_f)/abs(vh_f)
let rvc = 1 - abs(vc_1 - vc_f)/abs(vc_f)
let ratio_hold = min(rvh, rvc)

* ---- figures ------------------------------------------------------------------
let ratio = min(min(ratio_en, ratio_ramp), ratio_hold)
let vbn_ua = ine_f*1e6
let vbp_ua = ipe_f*1e6
echo "vbn_unit_ua = $&vbn_ua"
echo "vbp_unit_ua = $&vbp_ua"
echo "vhold_v = $&vh_f"
echo "vclip_v = $&vc_f"
echo "ratio_en = $&ratio_en"
echo "ratio_ramp = $&ratio_ramp"
echo "ratio_hold = $&ratio_hold"
echo "ratio = $&ratio"
.endc
.end
