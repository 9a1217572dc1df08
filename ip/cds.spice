* ==============================================================================
* cds.spice  clamp-and-sample CDS with bottom-plate sampling
* ==============================================================================
.subckt cds COL Y VCLAMP CLAMP CLAMPB SAMPLE SAMPLEB BOT BOTB VDD VSS

* ---- clamp capacitor, Cc = 6 half-units -------------------------------------
* One cap_cmim half-unit, 14 x 16.55 um (0.35 pF), for Cc, Cs and the dummies.
* The half-units sit two wide in rows S C / C C / C C / C S, so both
* centroids fall on the array's centre. Top plates on X and Y, bottom plates
* on the driven COL and B.
XCc1 X COL cap_cmim w=14u l=16.55u
XCc2 X COL cap_cmim w=14u l=16.55u
XCc3 X COL cap_cmim w=14u l=16.55u
XCc4 X COL cap_cmim w=14u l=16.55u
XCc5 X COL cap_cmim w=14u l=16.55u
XCc6 X COL cap_cmim w=14u l=16.55u

* ---- clamp switch ------------------------------------------------------------
* Wide enough that COL's rise through Cc during wake drops under 1 mV across
* it at ss_cold; its charge injection lands on X before the reset level and
* is the same on every read
XMcn X CLAMP  VCLAMP VSS sg13_hv_nmos w=2u   l=0.45u
XMcp X CLAMPB VCLAMP VDD sg13_hv_pmos w=6u   l=0.4u

* ---- sample switch -----------------------------------------------------------
* Near-minimum transmission gate: it opens after BOT, so its charge does not
* reach the held level on Cs. The NMOS is 0.45 um because the kit's guarded
* 0.3 um device breaks the Metal1 spacing and area rules inside its own cell.
XMsn X SAMPLE  Y VSS sg13_hv_nmos w=0.45u l=0.45u
XMsp X SAMPLEB Y VDD sg13_hv_pmos w=0.6u  l=0.4u

* ---- sample capacitor, Cs = 2 half-units -------------------------------------
* Its kT/C stays near 77 uV and Cc/(Cc+Cs) near 0.75
XCs1 Y B cap_cmim w=14u l=16.55u
XCs2 Y B cap_cmim w=14u l=16.55u

* ---- bottom-plate switch -----------------------------------------------------
* Opens before SAMPLE, so the sample edge adds no signal-dependent charge
XMb  B BOT VSS VSS sg13_hv_nmos w=1u l=0.45u

* BOTB drives a half-size dummy that takes back the bottom switch's charge
XMbd B BOTB B VSS sg13_hv_nmos w=0.5u l=0.45u

* ---- dummy rows --------------------------------------------------------------
* One row of two half-units at each end of the array, plates shorted to VSS
XCd1 VSS VSS cap_cmim w=14u l=16.55u
XCd2 VSS VSS cap_cmim w=14u l=16.55u
XCd3 VSS VSS cap_cmim w=14u l=16.55u
XCd4 VSS VSS cap_cmim w=14u l=16.55u
.ends cds
