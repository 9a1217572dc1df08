* ==============================================================================
* pixtile.spice  2x2 tile of pixels on one column line
* ==============================================================================
.include pixel.spice

.subckt pixtile PIX0 PIX1 PIX2 PIX3 COL RSTN0 RSTN1 RSTN2 RSTN3 RSTS0 RSTS1 RSTS2 RSTS3
+ HOLD0 HOLD1 HOLD2 HOLD3 SELB0 SELB1 SELB2 SELB3 VRST VHOLD VCLIP VSS

* ---- pixels ------------------------------------------------------------------
Xpix0 PIX0 COL RSTN0 RSTS0 HOLD0 SELB0 VRST VHOLD VCLIP VSS pixel
Xpix1 PIX1 COL RSTN1 RSTS1 HOLD1 SELB1 VRST VHOLD VCLIP VSS pixel
Xpix2 PIX2 COL RSTN2 RSTS2 HOLD2 SELB2 VRST VHOLD VCLIP VSS pixel
Xpix3 PIX3 COL RSTN3 RSTS3 HOLD3 SELB3 VRST VHOLD VCLIP VSS pixel

.ends pixtile
