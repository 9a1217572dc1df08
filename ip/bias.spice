* ==============================================================================
* bias.spice  constant-gm bias with enable and clamp follower
* ==============================================================================
.subckt bias EN ENB VBP VBN VECL VCLAMP VLIFT VDD VSS

* ---- constant-gm core ---------------------------------------------------------
* Four units against one set the gm ratio and the current follows 1/RS^2.
* On rppd it spans 0.81 to 1.29 times typical over the corners, against 0.61
* to 2.0 on rhigh. Long L on the PMOS mirror for output resistance at 3.0 V.
* The core's noise current, through RR, is the clamp level's largest part.
* Four times the first cut's current on a quarter of the resistor halves its
* relative noise, and the NMOS at twice the length lower its 1/f noise
XMC1   VN    VN    VSS   VSS  sg13_hv_nmos w=16u   l=4u
XMC2A  VP    VN    RS    VSS  sg13_hv_nmos w=16u   l=4u
XMC2B  VP    VN    RS    VSS  sg13_hv_nmos w=16u   l=4u
XMC2C  VP    VN    RS    VSS  sg13_hv_nmos w=16u   l=4u
XMC2D  VP    VN    RS    VSS  sg13_hv_nmos w=16u   l=4u
XRS    RS    VSS   VSS  rppd     w=4.02u l=171u
XMC3   VP    VP    VDD   VDD  sg13_hv_pmos w=10u   l=4u
XMC4   VN    VP    VDD   VDD  sg13_hv_pmos w=10u   l=4u

* ---- start-up -----------------------------------------------------------------
* The kick device is kept weak because a strong one drags VP far down and the
* core current, and VREF with it, overshoots for about 100 ns. It has twice
* the first cut's width for four times the core.
XMS1   KICK  ENB   VDD   VDD  sg13_hv_pmos w=0.3u l=40u
XMS2   KICK  VN    VSS   VSS  sg13_hv_nmos w=1u   l=1u
XMS3   VP    KICK  VSS   VSS  sg13_hv_nmos w=0.6u l=2u

* ---- outputs ------------------------------------------------------------------
* Two core units into the VBN diode, which the OTA and the clamp follower
* mirror
XMON1  VBN   VP    VDD   VDD  sg13_hv_pmos w=2.5u l=4u
XMON2  VBN   VP    VDD   VDD  sg13_hv_pmos w=2.5u l=4u
XMND   VBN   VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u

* Four colload load units into the VBP diode, so the load copies a quarter of
* its current. The diode's gm then charges the load's gate filter quickly
* on wake, and its own noise and XMOP's reach the load at half
XMOPA  VBP   VN    VSS   VSS  sg13_hv_nmos w=4.8u l=4u
XMOPB  VBP   VN    VSS   VSS  sg13_hv_nmos w=4.8u l=4u
XMOPC  VBP   VN    VSS   VSS  sg13_hv_nmos w=4.8u l=4u
XMOPD  VBP   VN    VSS   VSS  sg13_hv_nmos w=4.8u l=4u
XMPDA  VBP   VBP   VDD   VDD  sg13_hv_pmos w=9u   l=4u
XMPDB  VBP   VBP   VDD   VDD  sg13_hv_pmos w=9u   l=4u
XMPDC  VBP   VBP   VDD   VDD  sg13_hv_pmos w=9u   l=4u
XMPDD  VBP   VBP   VDD   VDD  sg13_hv_pmos w=9u   l=4u

* ---- clamp reference ----------------------------------------------------------
* A gate-source multiplier (x1.47) plus a PTAT drop on rppd. The two drifts cancel
* at the slow-cold and fast-hot corners, leaving VCLAMP within 20 mV of 1.6 V.
* Two core units into the network at half its first resistance, and the
* multiplier device twice as wide, keep every level and bring VREF's source
* resistance to about 42 kohm. VREF charges the filter capacitor through the
* bypass at each wake, and at 85 kohm it was still 1 mV low 1.0 us after EN
* at ss_cold, which set the wake of a dark pixel read after a bright one
XMRA   VREF  VP    VDD   VDD  sg13_hv_pmos w=10u   l=4u
XMRB   VREF  VP    VDD   VDD  sg13_hv_pmos w=10u   l=4u
XRR    VREF  RD    VSS  rppd     w=2.02u l=260u
XMRN   RD    RG    VSS   VSS  sg13_hv_nmos w=80u   l=2u
XRA    RD    RG    VSS  rhigh    w=1.88u l=80u
XRB    RG    VSS   VSS  rhigh    w=1.88u l=170u

* ---- clamp reference filter ---------------------------------------------------
* X keeps VCLAMP's level at the clamp release, so the reference noise counts
* over its whole band. 700 kohm on rhigh into a 2 pF MOS capacitor (a
* 1.4 us time constant) averages it over the 3 us before the release. The
* filter is shorted from sleep until about 1 us after EN, so VCLAMP still
* wakes at full speed, and the timer's slow ramp hands VF over to the filter
* without a step. The switch sits in its own well on VREF, because a body at
* VDD leaves it nearly off at 1.6 V
XRF    VREF  VF    VSS  rhigh    w=0.5u  l=236u
XCFV   VSS   VF    VSS   VSS  sg13_hv_nmos w=20u   l=21u
XMBY   VF    TIMER VREF  VREF sg13_hv_pmos w=4u    l=0.4u
XMTC   TIMER VP    VDD   VDD  sg13_hv_pmos w=0.3u  l=20u
XMTR   TIMER ENB   VSS   VSS  sg13_hv_nmos w=0.3u  l=0.45u
XCT    TIMER VSS        cap_cmim w=8u    l=8u

* ---- clamp follower -----------------------------------------------------------
* The output side of the pair and mirror is doubled, so the follower sources
* twice its tail current while slewing up from power-down.
* Four tail units: COL rising through Cc during wake pushes about 0.4 uA into
* VCLAMP, which the follower must hold to 1 mV. The 20 um pair lowers the
* output resistance that this current sees
XMFT1  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMFT2  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMFT3  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMFT4  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMF1   FM    VF    FT    VSS  sg13_hv_nmos w=20u  l=1u
XMF2A  VCLAMP VCLAMP FT  VSS  sg13_hv_nmos w=20u  l=1u
XMF2B  VCLAMP VCLAMP FT  VSS  sg13_hv_nmos w=20u  l=1u
XMF3   FM    FM    VDD   VDD  sg13_hv_pmos w=4u   l=2u
XMF4A  VCLAMP FM   VDD   VDD  sg13_hv_pmos w=4u   l=2u
XMF4B  VCLAMP FM   VDD   VDD  sg13_hv_pmos w=4u   l=2u
XCF    VCLAMP VSS       cap_cmim w=14u  l=14u

* ---- anti-eclipse and lift levels ---------------------------------------------
* One rhigh divider from VCLAMP: VECL at 306/700, about 0.7 V, where one
* follower Vsg above it COL sits about 0.4 V over the lifted reset level, and
* VLIFT at 133/700, about 0.30 V. VLIFT is flat where VHOLD is PTAT, so the
* lift above VHOLD runs from about 138 mV cold to 108 mV hot. Its 150 kohm tap
* charges the VRST driver's hold capacitor, and the divider's kT/C on it is the
* lift's only noise of note.
XRE1   VCLAMP VECL  VSS  rhigh    w=0.5u l=394u
XRE2   VECL  VLIFT  VSS  rhigh    w=0.5u l=173u
XRE3   VLIFT VSS    VSS  rhigh    w=0.5u l=133u

* ---- power-down clamps --------------------------------------------------------
* Short switches that only pull each node to its rail; their size sets no
* current and adds little load
XSVP   VP    EN    VDD   VDD  sg13_hv_pmos w=1u   l=0.5u
XSVN   VN    ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSKK   KICK  ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSBN   VBN   ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSBP   VBP   EN    VDD   VDD  sg13_hv_pmos w=1u   l=0.5u
XSRF   VREF  ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSVF   VF    ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSFM   FM    EN    VDD   VDD  sg13_hv_pmos w=1u   l=0.5u
XSFT   FT    ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSCL   VCLAMP ENB  VSS   VSS  sg13_hv_nmos w=2u   l=0.5u

.ends bias
