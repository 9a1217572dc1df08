* ==============================================================================
* bias.spice  constant-gm bias with enable and clamp follower
* ==============================================================================
.subckt bias EN ENB VBP VBN VECL VCLAMP VDD VSS

* ---- constant-gm core ---------------------------------------------------------
* Four units against one set the gm ratio and the current follows 1/RS^2.
* On rppd it spans 0.81 to 1.29 times typical over the corners, against 0.61
* to 2.0 on rhigh. Long L on the PMOS mirror for output resistance at 3.0 V
XMC1   VN    VN    VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMC2A  VP    VN    RS    VSS  sg13_hv_nmos w=2u   l=2u
XMC2B  VP    VN    RS    VSS  sg13_hv_nmos w=2u   l=2u
XMC2C  VP    VN    RS    VSS  sg13_hv_nmos w=2u   l=2u
XMC2D  VP    VN    RS    VSS  sg13_hv_nmos w=2u   l=2u
XRS    RS    VSS   VSS  rppd     w=1u   l=171u
XMC3   VP    VP    VDD   VDD  sg13_hv_pmos w=2.5u l=4u
XMC4   VN    VP    VDD   VDD  sg13_hv_pmos w=2.5u l=4u

* ---- start-up -----------------------------------------------------------------
* The kick device is kept weak because a strong one drags VP far down and the
* core current, and VREF with it, overshoots for about 100 ns.
XMS1   KICK  ENB   VDD   VDD  sg13_hv_pmos w=0.3u l=40u
XMS2   KICK  VN    VSS   VSS  sg13_hv_nmos w=1u   l=1u
XMS3   VP    KICK  VSS   VSS  sg13_hv_nmos w=0.3u l=2u

* ---- outputs ------------------------------------------------------------------
* Two core units into the VBN diode, which the OTA and the clamp follower
* mirror
XMON1  VBN   VP    VDD   VDD  sg13_hv_pmos w=2.5u l=4u
XMON2  VBN   VP    VDD   VDD  sg13_hv_pmos w=2.5u l=4u
XMND   VBN   VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u

* Four colload load units into the VBP diode, so the load copies a quarter of
* its current. The diode's gm then charges the load's gate filter quickly
* on wake, and its own noise and XMOP's reach the load at half
XMOPA  VBP   VN    VSS   VSS  sg13_hv_nmos w=2.4u l=2u
XMOPB  VBP   VN    VSS   VSS  sg13_hv_nmos w=2.4u l=2u
XMOPC  VBP   VN    VSS   VSS  sg13_hv_nmos w=2.4u l=2u
XMOPD  VBP   VN    VSS   VSS  sg13_hv_nmos w=2.4u l=2u
XMPDA  VBP   VBP   VDD   VDD  sg13_hv_pmos w=3u   l=4u
XMPDB  VBP   VBP   VDD   VDD  sg13_hv_pmos w=3u   l=4u
XMPDC  VBP   VBP   VDD   VDD  sg13_hv_pmos w=3u   l=4u
XMPDD  VBP   VBP   VDD   VDD  sg13_hv_pmos w=3u   l=4u

* ---- clamp reference ----------------------------------------------------------
* A gate-source multiplier (x1.47) plus a PTAT drop on rppd. The two drifts cancel
* at the slow-cold and fast-hot corners, leaving VCLAMP within 20 mV of 1.6 V.
XMR    VREF  VP    VDD   VDD  sg13_hv_pmos w=2.5u l=4u
XRR    VREF  RD    VSS  rppd     w=0.5u l=520u
XMRN   RD    RG    VSS   VSS  sg13_hv_nmos w=10u  l=2u
XRA    RD    RG    VSS  rhigh    w=0.5u l=160u
XRB    RG    VSS   VSS  rhigh    w=0.5u l=340u

* ---- clamp follower -----------------------------------------------------------
* The output side of the pair and mirror is doubled, so the follower sources
* twice its tail current while slewing up from power-down.
* Four tail units: COL rising through Cc during wake pushes about 0.4 uA into
* VCLAMP, which the follower must hold to 1 mV
XMFT1  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMFT2  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMFT3  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMFT4  FT    VBN   VSS   VSS  sg13_hv_nmos w=2u   l=2u
XMF1   FM    VREF  FT    VSS  sg13_hv_nmos w=10u  l=1u
XMF2A  VCLAMP VCLAMP FT  VSS  sg13_hv_nmos w=10u  l=1u
XMF2B  VCLAMP VCLAMP FT  VSS  sg13_hv_nmos w=10u  l=1u
XMF3   FM    FM    VDD   VDD  sg13_hv_pmos w=4u   l=2u
XMF4A  VCLAMP FM   VDD   VDD  sg13_hv_pmos w=4u   l=2u
XMF4B  VCLAMP FM   VDD   VDD  sg13_hv_pmos w=4u   l=2u
XCF    VCLAMP VSS       cap_cmim w=14u  l=14u

* ---- anti-eclipse level -------------------------------------------------------
* 219/700 of VCLAMP, about 0.5 V: one follower Vsg above it COL sits about
* 0.4 V over a dark reset level
XRE1   VCLAMP VECL VSS  rhigh    w=0.5u l=481u
XRE2   VECL  VSS   VSS  rhigh    w=0.5u l=219u

* ---- power-down clamps --------------------------------------------------------
* Short switches that only pull each node to its rail; their size sets no
* current and adds little load
XSVP   VP    EN    VDD   VDD  sg13_hv_pmos w=1u   l=0.5u
XSVN   VN    ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSKK   KICK  ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSBN   VBN   ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSBP   VBP   EN    VDD   VDD  sg13_hv_pmos w=1u   l=0.5u
XSRF   VREF  ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSFM   FM    EN    VDD   VDD  sg13_hv_pmos w=1u   l=0.5u
XSFT   FT    ENB   VSS   VSS  sg13_hv_nmos w=1u   l=0.5u
XSCL   VCLAMP ENB  VSS   VSS  sg13_hv_nmos w=2u   l=0.5u

.ends bias
