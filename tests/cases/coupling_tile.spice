* Synthetic extraction of the tile for the coupling tests
.subckt pixtile PIX0 PIX1 PIX2 PIX3 COL VSS
X0 PIX0 RSTN0 Xpix0/X VSS sg13_hv_nmos w=0.3u l=2u
C1 PIX1 PIX0 0.02f
C2 PIX2 PIX0 30a
C3 PIX0 PIX2 0.01f
C4 PIX3 PIX1 0.04f
C5 PIX3 PIX2 0.02f
C6 PIX0 VSS 2.4f
C7 PIX3 Xpix1/S 0.008f
.ends
