* ==============================================================================
* column.spice  pixel column top level
* ==============================================================================
.include pixtile.spice
.include colload.spice
.include cds.spice
.include ota.spice
.include bias.spice
.include holdref.spice
.include drivers.spice

.subckt column VDD VDDL VSS VOUT PIX0 PIX1 PIX2 PIX3 EN SEL0 SEL1 SEL2 SEL3
+ RSTN0 RSTN1 RSTN2 RSTN3 RSTS0 RSTS1 RSTS2 RSTS3 HOLD0 HOLD1 HOLD2 HOLD3
+ CLAMP SAMPLE BOT ECL LIFT

* ---- level shifters, row drivers and VRST -----------------------------------
Xdrv EN CLAMP SAMPLE BOT ECL LIFT SEL0 SEL1 SEL2 SEL3 RSTN0 RSTN1 RSTN2 RSTN3
+ RSTS0 RSTS1 RSTS2 RSTS3 HOLD0 HOLD1 HOLD2 HOLD3
+ ENH ENB CLH CLB SAH SAB BOH BOB ECH ECB SELB0 SELB1 SELB2 SELB3
+ RN0 RN1 RN2 RN3 RS0 RS1 RS2 RS3 HD0 HD1 HD2 HD3 VRST VLIFT VDD VDDL VSS drivers

* ---- references --------------------------------------------------------------
Xbias ENH ENB VBP VBN VECL VCLAMP VLIFT VDD VSS bias
Xhold VHOLD VCLIP VDD VSS holdref

* ---- pixels and column line -------------------------------------------------
Xtile PIX0 PIX1 PIX2 PIX3 COL RN0 RN1 RN2 RN3 RS0 RS1 RS2 RS3 HD0 HD1 HD2 HD3
+ SELB0 SELB1 SELB2 SELB3 VRST VHOLD VCLIP VSS pixtile
Xload COL VBP VECL VCLAMP ECH ECB ENB VDD VSS colload

* ---- sampling and buffer -----------------------------------------------------
Xcds COL Y VCLAMP CLH CLB SAH SAB BOH BOB VDD VSS cds
Xota Y VOUT VOUT VBN ENH ENB VDD VSS ota
.ends column
