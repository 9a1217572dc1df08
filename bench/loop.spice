loop gain of the unity-gain buffer driving 2 pF
* ==============================================================================
* loop.spice  buffer loop gain and phase margin
* ==============================================================================
.param vdd=3.3 vddl=1.2
.include ../ip/bias.spice
.include ../ip/ota.spice

* ---- supply and enable --------------------------------------------------------
VDD    vdd   0     {vdd}
VEN    en_s  0     {vdd}
VENB   enb_s 0     0
REN    en_s  en    10k
RENB   enb_s enb   10k

* ---- bias and its loads -------------------------------------------------------
XBIAS  en enb vbp vbn vecl vclamp vlift vdd 0 bias
XLOAD  col vbp vdd vdd sg13_hv_pmos w=9u l=4u
VCOL   col   0     1.5
RCL    vclamp cl   3k
XCCL   cl    0     cparasitic c=2.8p
XCWN   vbn   0     cparasitic c=0.1p

* ---- buffers at three input levels --------------------------------------------
* Each loop is broken by a series source between OUT and INN. INN is a gate,
* so voltage injection alone gives the loop gain without upsetting the bias.
VIN05  y05_s 0     0.5
VIN12  y12_s 0     1.2
VIN16  y16_s 0     1.6
RIN05  y05_s y05   1k
RIN12  y12_s y12   1k
RIN16  y16_s y16   1k

XOTA05 y05 fb05 out05 vbn en enb vdd 0 ota
XOTA12 y12 fb12 out12 vbn en enb vdd 0 ota
XOTA16 y16 fb16 out16 vbn en enb vdd 0 ota
VINJ05 fb05  out05 dc 0 ac 1
VINJ12 fb12  out12 dc 0 ac 1
VINJ16 fb16  out16 dc 0 ac 1
XCL05  out05 0     cparasitic c=2p
XCL12  out12 0     cparasitic c=2p
XCL16  out16 0     cparasitic c=2p

.control
set num_threads=1
save out05 fb05 out12 fb12 out16 fb16
ac dec 50 10 1g

* ---- loop gain at each level --------------------------------------------------
let t05 = -v(out05)/v(fb05)
let t12 = -v(out12)/v(fb12)
let t16 = -v(out16)/v(fb16)
let db05 = db(t05)
let db12 = db(t12)
let db16 = db(t16)
let ph05 = 180/pi*cph(t05)
let ph12 = 180/pi*cph(t12)
let ph16 = 180/pi*cph(t16)
meas ac gain05 find db05 at=10
meas ac gain12 find db12 at=10
meas ac gain16 find db16 at=10
meas ac ugf05 when db05=0
meas ac ugf12 when db12=0
meas ac ugf16 when db16=0
meas ac phu05 find ph05 when db05=0
meas ac phu12 find ph12 when db12=0
meas ac phu16 find ph16 when db16=0

* ---- figures ------------------------------------------------------------------
let pm05 = 180 + phu05
let pm12 = 180 + phu12
let pm16 = 180 + phu16
let pm_deg = min(min(pm05, pm12), pm16)
let ugf_mhz = min(min(ugf05, ugf12), ugf16)/1e6
let gain_db = min(min(gain05, gain12), gain16)
echo "pm_0v5_deg = $&pm05"
echo "pm_1v2_deg = $&pm12"
echo "pm_1v6_deg = $&pm16"
let ugf12m = ugf12/1e6
echo "ugf_1v2_mhz = $&ugf12m"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"
.endc
.end
