* ==============================================================================
* ota.spice  two-stage Miller buffer amplifier with power-down
* ==============================================================================
.subckt ota INP INN OUT VBN EN ENB VDD VSS

* ---- bias ---------------------------------------------------------------------
* Mirrors VBN one to one into PD; every PMOS source below is a unit on PB
XMB    PD    VBN   VSS   VSS  sg13_hv_nmos w=2u  l=2u
XMBP   PD    PD    VDD   VDD  sg13_hv_pmos w=6u  l=2u

* ---- bias filter --------------------------------------------------------------
* 1 Mohm on rhigh into the nine PB gates (about 0.5 pF) keeps the noise of
* VBN and of the mirror above 320 kHz out of the tail and output currents.
* The filter is shorted from sleep until about 1 us after EN, so the
* amplifier wakes at full speed, and the timer's slow ramp hands PB over
* to the filter without a step
XRF    PD    PB    VSS  rhigh     w=0.5u l=340u
XMBY   PB    TIMER PD    VDD  sg13_hv_pmos w=1u  l=0.4u
XMTC   TIMER PD    VDD   VDD  sg13_hv_pmos w=0.3u l=6u
XMTR   TIMER ENB   VSS   VSS  sg13_hv_nmos w=0.3u l=0.45u
XCT    TIMER VSS        cap_cmim  w=8u  l=8u

* ---- input stage --------------------------------------------------------------
* Two tail units. PMOS pair for inputs down to 0.3 V; wide and 1 um long for
* gm and low 1/f noise, with 2 um NMOS loads for matching
XMT1   TAIL  PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XMT2   TAIL  PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XM1    D1    INN   TAIL  TAIL sg13_hv_pmos w=20u l=1u
XM2    N1    INP   TAIL  TAIL sg13_hv_pmos w=20u l=1u
XM3    D1    D1    VSS   VSS  sg13_hv_nmos w=8u  l=2u
XM4    N1    D1    VSS   VSS  sg13_hv_nmos w=8u  l=2u

* ---- output stage -------------------------------------------------------------
* Seven PB units, and an output NMOS seven times the loads' width, keep the
* gain above 70 dB down to a 0.3 V output
XM5    OUT   N1    VSS   VSS  sg13_hv_nmos w=56u l=2u
XML1   OUT   PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XML2   OUT   PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XML3   OUT   PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XML4   OUT   PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XML5   OUT   PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XML6   OUT   PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u
XML7   OUT   PB    VDD   VDD  sg13_hv_pmos w=6u  l=2u

* ---- compensation -------------------------------------------------------------
* 1.2 pF gives 6.4 MHz GBW and 71 degrees into 2 pF at ss; the 5 kohm
* nulling resistor moves the right-half-plane zero out of the loop band
XRZ    N1    CZ    VSS  rppd     w=1u  l=20u
XCC    CZ    OUT        cap_cmim w=28u l=28u

* ---- power-down clamps --------------------------------------------------------
* Short switches that hold every internal node at a rail while EN is low
XSPB   PB    EN    VDD   VDD  sg13_hv_pmos w=1u  l=0.5u
XSPD   PD    EN    VDD   VDD  sg13_hv_pmos w=1u  l=0.5u
XSTL   TAIL  ENB   VSS   VSS  sg13_hv_nmos w=1u  l=0.5u
XSD1   D1    ENB   VSS   VSS  sg13_hv_nmos w=1u  l=0.5u
XSN1   N1    ENB   VSS   VSS  sg13_hv_nmos w=1u  l=0.5u
XSOUT  OUT   ENB   VSS   VSS  sg13_hv_nmos w=2u  l=0.5u

.ends ota
