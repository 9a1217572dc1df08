* ==============================================================================
* colload.spice  column current load and anti-eclipse clamp
* ==============================================================================
.subckt colload COL VBP VECL ECL ECLB VDD VSS

* ---- load --------------------------------------------------------------------
* Same W/L as the bias reference diode, so it mirrors 3 uA; long L for
* output resistance and low 1/f noise. Off in sleep (VBP at VDD)
XMld COL VBP VDD VDD sg13_hv_pmos w=3u l=4u

* ---- anti-eclipse ------------------------------------------------------------
* Same device and well connection as the pixel follower, so COL is held near
* VECL plus the follower's own Vsg, about 0.4 V above a dark reset level
XMecl VSS G COL COL sg13_hv_pmos w=0.6u l=0.5u

* Gate at VECL while ECL is high, at VDD otherwise
XMgn  VECL ECL  G   VSS sg13_hv_nmos w=0.3u l=0.45u
XMgp  VECL ECLB G   VDD sg13_hv_pmos w=0.3u l=0.4u
XMoff G    ECL  VDD VDD sg13_hv_pmos w=0.3u l=0.4u

* ---- wire loads --------------------------------------------------------------
* Column line of a 256-row array: 5.1 mm of Metal2 plus the 252 select wells
* not drawn here
XCcol COL VSS cparasitic c=1.5p
.ends colload
