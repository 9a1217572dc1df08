* ==============================================================================
* cds.spice  clamp-and-sample CDS with bottom-plate sampling
* ==============================================================================
.subckt cds COL Y VCLAMP CLAMP CLAMPB SAMPLE SAMPLEB BOT BOTB VDD VSS

* ---- clamp capacitor, Cc = 3 units ------------------------------------------
* Unit cap_cmim 21.6 um square, 0.7 pF; Cc and Cs from one unit for matching.
* Top plates on X and Y, bottom plates on the driven COL and B
XCc1 X COL cap_cmim w=21.6u l=21.6u
XCc2 X COL cap_cmim w=21.6u l=21.6u
XCc3 X COL cap_cmim w=21.6u l=21.6u

* ---- clamp switch ------------------------------------------------------------
* Wide enough that COL's rise through Cc during wake drops under 1 mV across
* it at ss_cold; its charge injection lands on X before the reset level and
* is the same on every read
XMcn X CLAMP  VCLAMP VSS sg13_hv_nmos w=2u   l=0.45u
XMcp X CLAMPB VCLAMP VDD sg13_hv_pmos w=6u   l=0.4u

* ---- sample switch -----------------------------------------------------------
* Minimum transmission gate: it opens after BOT, so its charge does not reach
* the held level on Cs
XMsn X SAMPLE  Y VSS sg13_hv_nmos w=0.3u l=0.45u
XMsp X SAMPLEB Y VDD sg13_hv_pmos w=0.6u l=0.4u

* ---- sample capacitor, Cs = 1 unit -------------------------------------------
* One unit: its kT/C stays near 77 uV and Cc/(Cc+Cs) near 0.75
XCs  Y B cap_cmim w=21.6u l=21.6u

* ---- bottom-plate switch -----------------------------------------------------
* Opens before SAMPLE, so the sample edge adds no signal-dependent charge
XMb  B BOT VSS VSS sg13_hv_nmos w=1u l=0.45u

* BOTB drives a half-size dummy that takes back the bottom switch's charge
XMbd B BOTB B VSS sg13_hv_nmos w=0.5u l=0.45u
.ends cds
