* ==============================================================================
* lvlsh.spice  logic-supply to VDD level shifter
* ==============================================================================

.subckt lvlsh IN OUT OUTB VDD VDDL VSS

* input inverter on VDDL
XMNI  INB  IN   VSS   VSS   sg13_lv_nmos  w=0.74u  l=0.13u
XMPI  INB  IN   VDDL  VDDL  sg13_lv_pmos  w=1.12u  l=0.13u

* cross-coupled latch
* The input pair is wide because its gates see only 1.08 V at the slow corner,
* against an hv threshold near 0.75 V at 0 C; the long PMOS keep the ratio safe.
XMNA  NA   IN   VSS   VSS   sg13_hv_nmos  w=6u     l=0.45u
XMNB  NB   INB  VSS   VSS   sg13_hv_nmos  w=6u     l=0.45u
XMPA  NA   NB   VDD   VDD   sg13_hv_pmos  w=0.5u   l=1u
XMPB  NB   NA   VDD   VDD   sg13_hv_pmos  w=0.5u   l=1u

* true output buffer
XMN1  NT   NB   VSS   VSS   sg13_hv_nmos  w=0.3u   l=0.45u
XMP1  NT   NB   VDD   VDD   sg13_hv_pmos  w=0.8u   l=0.4u
XMN2  OUT  NT   VSS   VSS   sg13_hv_nmos  w=0.5u   l=0.45u
XMP2  OUT  NT   VDD   VDD   sg13_hv_pmos  w=1.2u   l=0.4u

* complement output buffer
XMN3  NC   NA   VSS   VSS   sg13_hv_nmos  w=0.3u   l=0.45u
XMP3  NC   NA   VDD   VDD   sg13_hv_pmos  w=0.8u   l=0.4u
XMN4  OUTB NC   VSS   VSS   sg13_hv_nmos  w=0.5u   l=0.45u
XMP4  OUTB NC   VDD   VDD   sg13_hv_pmos  w=1.2u   l=0.4u

.ends lvlsh
