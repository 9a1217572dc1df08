* leak_extracted.spice  extracted tile, cut down to two pixels' reset devices
.subckt pixtile PIX0 PIX1 COL RSTN0 RSTN1 RSTS0 RSTS1 VRST VHOLD VCLIP VSS
X0 PIX1 RSTN1 xpix1_x VSS sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=2u
X4 VRST RSTS0 xpix0_x VSS sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u
+ w=0.3u l=0.45u
X20 xpix0_x RSTN0 PIX0 VSS sg13_hv_nmos ad=57f pd=0.68u as=0.131p ps=1.47u w=0.3u l=2u
X6 PIX0 VCLIP dpantenna l=0.5u w=0.5u
Cw76 PIX0 RSTN0 9.472e-17
.ends
