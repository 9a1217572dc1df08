* ==============================================================================
* pixel.spice  stacked-reset 3T pixel with PMOS follower
* ==============================================================================
.subckt pixel PIX COL RSTN RSTS HOLD SELB VRST VHOLD VCLIP VSS

* ---- stacked reset -----------------------------------------------------------
* Long, narrow node-side device: subthreshold leakage and channel charge both
* scale with W, and L = 2u brings the plain-device leakage down fourfold
XM1a PIX  RSTN X     VSS sg13_hv_nmos w=0.3u l=2u
* Ground side sees only VHOLD across it in integration, so minimum size
XM1b X    RSTS VRST  VSS sg13_hv_nmos w=0.3u l=0.45u
* Hold device, minimum: it only carries M1b's leakage from the VHOLD line
XM1c X    HOLD VHOLD VSS sg13_hv_nmos w=0.3u l=0.45u

* ---- readout -----------------------------------------------------------------
* Follower body on its source (own n-well): gain near 1, small Cgs load on PIX
XMsf VSS  PIX  S     S   sg13_hv_pmos w=0.6u l=0.5u
* Row select in its own n-well tied to COL, wide for a small drop near dark
XMsel S   SELB COL   COL sg13_hv_pmos w=2u   l=0.4u
* Parks the follower source at ground while deselected. A floating source
* drifts down for the whole integration and drags PIX below X through the
* follower's gate capacitance; parked, it moves once, before the release
XMpark S  SELB VSS   VSS sg13_hv_nmos w=0.3u l=0.45u

* ---- overvoltage clip --------------------------------------------------------
* Minimum p+/n-well diode: its capacitance and leakage load the node
XDclip PIX VCLIP dpantenna l=0.5u w=0.5u
.ends pixel
