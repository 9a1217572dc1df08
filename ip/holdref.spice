* ==============================================================================
* holdref.spice  always-on hold and clip line references
* ==============================================================================

.subckt holdref VHOLD VCLIP VDD VSS

* ---- self-biased current reference -------------------------------------------
* DELTA sits at kT/q ln 8 above VSS, set by the 1:8 pair in weak inversion. The
* composite device below it must run in moderate inversion to hold that voltage,
* which fixes the branch current near 1.7 nA at tt.
XMPBIAS     BIAS_P        BIAS_P        VDD           VDD           sg13_hv_pmos  w=1u    l=4u
XMPREF      BIAS_N        BIAS_P        VDD           VDD           sg13_hv_pmos  w=1u    l=4u
XMPSPLIT    SPLIT_GATE    BIAS_P        VDD           VDD           sg13_hv_pmos  w=1u    l=4u
XMNREF      BIAS_N        BIAS_N        VSS           VSS           sg13_hv_nmos  w=2u    l=2u
XMNDELTA    BIAS_P        BIAS_N        DELTA         VSS           sg13_hv_nmos  w=16u   l=2u    ng=8
XMSPLITTOP  SPLIT_GATE    SPLIT_GATE    DELTA         VSS           sg13_hv_nmos  w=0.5u  l=60u
XMSPLITBOT  DELTA         SPLIT_GATE    VSS           VSS           sg13_hv_nmos  w=0.5u  l=60u

* start-up
* The capacitor lifts START with VDD on any ramp, so the kick does not rely on
* leakage. XMSTOP pulls START down once the reference runs.
XMSTART     BIAS_P        START         BIAS_N        VSS           sg13_hv_nmos  w=1u    l=1u
XMSTOP      START         BIAS_N        VSS           VSS           sg13_hv_nmos  w=1u    l=1u
XCSTART     VDD           START         cap_cmim      w=6u    l=6u

* ---- hold level --------------------------------------------------------------
* Self-cascode in weak inversion. All its devices share L, so the ratio is one
* of widths and series counts: 8u over 16 x 0.3u, 530 on the effective widths
* (0.24u for a drawn 0.3u). HOLD_SPLIT sits near kT/q ln(1 + 530), 167 mV at
* 27 C and 188 mV at 70 C, which puts VHOLD at 0.20 V hot.
XMPHOLD     HOLD_GATE     BIAS_P        VDD           VDD           sg13_hv_pmos  w=1u    l=4u
XMHOLDTOP   HOLD_GATE     HOLD_GATE     HOLD_SPLIT    VSS           sg13_hv_nmos  w=8u    l=1u    ng=2
XMHOLDBOT1  HOLD_SPLIT    HOLD_GATE     HOLD_B1       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT2  HOLD_B1       HOLD_GATE     HOLD_B2       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT3  HOLD_B2       HOLD_GATE     HOLD_B3       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT4  HOLD_B3       HOLD_GATE     HOLD_B4       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT5  HOLD_B4       HOLD_GATE     HOLD_B5       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT6  HOLD_B5       HOLD_GATE     HOLD_B6       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT7  HOLD_B6       HOLD_GATE     HOLD_B7       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT8  HOLD_B7       HOLD_GATE     HOLD_B8       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT9  HOLD_B8       HOLD_GATE     HOLD_B9       VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT10 HOLD_B9       HOLD_GATE     HOLD_B10      VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT11 HOLD_B10      HOLD_GATE     HOLD_B11      VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT12 HOLD_B11      HOLD_GATE     HOLD_B12      VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT13 HOLD_B12      HOLD_GATE     HOLD_B13      VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT14 HOLD_B13      HOLD_GATE     HOLD_B14      VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT15 HOLD_B14      HOLD_GATE     HOLD_B15      VSS           sg13_hv_nmos  w=0.3u  l=1u
XMHOLDBOT16 HOLD_B15      HOLD_GATE     VSS           VSS           sg13_hv_nmos  w=0.3u  l=1u

* hold follower
* Four times the width and current of XMHOLDTOP, so VHOLD copies HOLD_SPLIT. Its
* larger drain voltage adds about 13 mV through DIBL, and the ratio above is
* chosen with that offset included.
XMFOLLOW    VDD           HOLD_GATE     VHOLD         VSS           sg13_hv_nmos  w=32u   l=1u    ng=8
XMHOLDSINK1 VHOLD         BIAS_N        VSS           VSS           sg13_hv_nmos  w=2u    l=2u
XMHOLDSINK2 VHOLD         BIAS_N        VSS           VSS           sg13_hv_nmos  w=2u    l=2u
XMHOLDSINK3 VHOLD         BIAS_N        VSS           VSS           sg13_hv_nmos  w=2u    l=2u
XMHOLDSINK4 VHOLD         BIAS_N        VSS           VSS           sg13_hv_nmos  w=2u    l=2u

* ---- clip level --------------------------------------------------------------
* VCLIP is 7/11 of VDD. The capacitor divider sets the ratio at once on any
* ramp. The diode stack, each device in its own well, holds it against leakage
* but carries only picoamperes and takes milliseconds to settle when cold.
XMDIVIDER1  DIVIDER1      DIVIDER1      VDD           VDD           sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER2  DIVIDER2      DIVIDER2      DIVIDER1      DIVIDER1      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER3  DIVIDER3      DIVIDER3      DIVIDER2      DIVIDER2      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER4  DIVIDER4      DIVIDER4      DIVIDER3      DIVIDER3      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER5  DIVIDER5      DIVIDER5      DIVIDER4      DIVIDER4      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER6  DIVIDER6      DIVIDER6      DIVIDER5      DIVIDER5      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER7  DIVIDER7      DIVIDER7      DIVIDER6      DIVIDER6      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER8  DIVIDER8      DIVIDER8      DIVIDER7      DIVIDER7      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER9  DIVIDER9      DIVIDER9      DIVIDER8      DIVIDER8      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER10 DIVIDER10     DIVIDER10     DIVIDER9      DIVIDER9      sg13_hv_pmos  w=10u   l=0.5u
XMDIVIDER11 VSS           VSS           DIVIDER10     DIVIDER10     sg13_hv_pmos  w=10u   l=0.5u
XCDIVTOP1   VDD           DIVIDER4      cap_cmim      w=5u    l=5u
XCDIVTOP2   VDD           DIVIDER4      cap_cmim      w=5u    l=5u
XCDIVTOP3   VDD           DIVIDER4      cap_cmim      w=5u    l=5u
XCDIVTOP4   VDD           DIVIDER4      cap_cmim      w=5u    l=5u
XCDIVTOP5   VDD           DIVIDER4      cap_cmim      w=5u    l=5u
XCDIVTOP6   VDD           DIVIDER4      cap_cmim      w=5u    l=5u
XCDIVTOP7   VDD           DIVIDER4      cap_cmim      w=5u    l=5u
XCDIVBOT1   DIVIDER4      VSS           cap_cmim      w=5u    l=5u
XCDIVBOT2   DIVIDER4      VSS           cap_cmim      w=5u    l=5u
XCDIVBOT3   DIVIDER4      VSS           cap_cmim      w=5u    l=5u
XCDIVBOT4   DIVIDER4      VSS           cap_cmim      w=5u    l=5u

* clip amplifier
* VCLIP is on the output side of the pair, so CLIP_REF falls as VCLIP rises and
* the follower below sinks more. The amplifier only trims the DC level.
XMAMPTAIL   AMP_TAIL      BIAS_P        VDD           VDD           sg13_hv_pmos  w=1u    l=4u
XMAMPIN     CLIP_REF      VCLIP         AMP_TAIL      AMP_TAIL      sg13_hv_pmos  w=4u    l=2u
XMAMPREF    AMP_MIRROR    DIVIDER4      AMP_TAIL      AMP_TAIL      sg13_hv_pmos  w=4u    l=2u
XMAMPLOAD   AMP_MIRROR    AMP_MIRROR    VSS           VSS           sg13_hv_nmos  w=1u    l=4u
XMAMPOUT    CLIP_REF      AMP_MIRROR    VSS           VSS           sg13_hv_nmos  w=1u    l=4u

* reference start level
* These capacitors compensate the amplifier. Their 1:2 split puts CLIP_REF at a
* third of VDD on a fast ramp, near its settled level at every corner. If
* CLIP_REF starts high, nothing sinks the pull-up current until the amplifier
* has slewed it down, and VCLIP rises by up to 30%.
XCREFTOP    VDD           CLIP_REF      cap_cmim      w=6u    l=6u
XCREFBOT1   CLIP_REF      VSS           cap_cmim      w=6u    l=6u
XCREFBOT2   CLIP_REF      VSS           cap_cmim      w=6u    l=6u

* flipped follower
* XMSENSE compares VCLIP at its source with CLIP_REF and drives the excess of its
* current over the sink into SHUNT_GATE. That node holds only a few fF, so the
* shunt takes up a bright pixel's current within a microsecond. The sink has its
* own diode because its drain swing, coupled into BIAS_N, moved VHOLD by 0.7 mV.
XMSINKREF   SINK_BIAS     BIAS_P        VDD           VDD           sg13_hv_pmos  w=1u    l=4u
* long for matching, narrow to keep its area off SHUNT_GATE
XMSINKDIODE SINK_BIAS     SINK_BIAS     VSS           VSS           sg13_hv_nmos  w=0.5u  l=16u
* minimum size because its drain loads SHUNT_GATE
XMSENSE     SHUNT_GATE    CLIP_REF      VCLIP         VDD           sg13_hv_pmos  w=0.5u  l=0.5u
* twice the diode for 3.4 nA, half the pull-up, to leave room for mismatch
XMSENSESINK SHUNT_GATE    SINK_BIAS     VSS           VSS           sg13_hv_nmos  w=0.5u  l=8u
* small gate for a fast SHUNT_GATE, still sinks 160 nA below 0.8 V of gate
XMSHUNT     VCLIP         SHUNT_GATE    VSS           VSS           sg13_hv_nmos  w=0.5u  l=0.5u

* clip pull-up
* The 1.75 pF from VDD against the line load sets VCLIP near 7/11 of VDD on any
* ramp that the nanoampere pull-up could never charge. XCLIPBOT holds the ratio
* a little low because the pull-up runs strong until BIAS_P settles and brings
* VCLIP up to its level within the first microsecond. XMCATCH lifts VCLIP to
* about 1.2 V soon after power-up and is off at the regulated level, where its
* gate-source voltage is zero.
XCLIPTOP1   VDD           VCLIP         cap_cmim      w=13u   l=13u
XCLIPTOP2   VDD           VCLIP         cap_cmim      w=13u   l=13u
XCLIPTOP3   VDD           VCLIP         cap_cmim      w=13u   l=13u
XCLIPTOP4   VDD           VCLIP         cap_cmim      w=13u   l=13u
XCLIPTOP5   VDD           VCLIP         cap_cmim      w=13u   l=13u
XCLIPTOP6   VDD           VCLIP         cap_cmim      w=13u   l=13u
XCLIPTOP7   VDD           VCLIP         cap_cmim      w=13u   l=13u
XCLIPBOT    VCLIP         VSS           cap_cmim      w=9u    l=9u
XMCATCH     VDD           DIVIDER4      VCLIP         VSS           sg13_hv_nmos  w=1u    l=1u
XMPULLUP    VCLIP         BIAS_P        VDD           VDD           sg13_hv_pmos  w=4u    l=4u    ng=4

* ---- estimated line loads ----------------------------------------------------
XCWHOLD     VHOLD         VSS           cparasitic    c=1p
XCWCLIP     VCLIP         VSS           cparasitic    c=1p

.ends holdref
