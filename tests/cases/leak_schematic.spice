* leak_schematic.spice  schematic tile: the pixel is a subcircuit
.subckt pixel PIX COL RSTN RSTS HOLD SELB VRST VHOLD VCLIP VSS
XM1a PIX  RSTN X     VSS sg13_hv_nmos w=0.6u l=2u
XM1b X    RSTS VRST  VSS sg13_hv_nmos w=0.3u l=0.45u
XDclip PIX VCLIP dpantenna l=0.5u w=0.5u
.ends pixel
.subckt pixtile PIX0 PIX1 COL RSTN0 RSTN1 RSTS0 RSTS1 HOLD0 HOLD1 SELB0 SELB1
+ VRST VHOLD VCLIP VSS
Xpix0 PIX0 COL RSTN0 RSTS0 HOLD0 SELB0 VRST VHOLD VCLIP VSS pixel
Xpix1 PIX1 COL RSTN1 RSTS1 HOLD1 SELB1 VRST VHOLD VCLIP VSS pixel
.ends pixtile
