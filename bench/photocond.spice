* ==============================================================================
* photocond.spice  amorphous-selenium photoconductor, bench model
* ==============================================================================
* Holes reach PIX through the film, so current flows into the node.
* 1 lux at 555 nm is 4.09e15 photons/(s m2); on a 20 um pixel (400 um2) that
* is 1.636e6 photons/s, 262 fA at unity quantum efficiency. The film's dark
* current is 2 pA/mm2, 0.8 fA on the pixel (Hybrid Amorphous-Selenium/CMOS
* Low-Light Imager, section 4.2.2). LIGHT scales the illuminance from 0 to 1 V.
.subckt photocond PIX LIGHT VSS lux=1 qe=0.3 dark=0.8f
.param perlux = {1.602e-19 * 4.09e15 * 400e-12}

Bfilm VSS PIX I = {dark} + {lux * qe * perlux} * v(LIGHT, VSS)
Cfilm PIX VSS 1.5f
.ends photocond
