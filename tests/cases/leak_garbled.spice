* leak_garbled.spice  the reset device's line is cut short
.subckt pixtile PIX0 PIX1 COL RSTN0 RSTN1 VRST VHOLD VCLIP VSS
X20 xpix0_x RSTN0 PIX0 VSS sg13_hv_nmos ad=57f pd=0.68u as= ps=1.47u w=0.3u l=2u
.ends
