* leak_missing.spice  pixel 0's reset device is gone
.subckt pixtile PIX0 PIX1 COL RSTN0 RSTN1 VRST VHOLD VCLIP VSS
X0 PIX1 RSTN1 xpix1_x VSS sg13_hv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=2u
X6 PIX0 VCLIP dpantenna l=0.5u w=0.5u
.ends
