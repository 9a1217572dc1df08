* Synthetic extraction of a 3 x 3 tile array for the coupling tests
X0 c.PIX0 c.RSTN0 c.Xpix0.X sub sg13_hv_nmos w=0.3u l=2u
C1 c.PIX0 sub 4f
C2 c.PIX1 sub 4f
C3 c.PIX2 sub 4f
C4 c.PIX3 sub 4f
C5 n.PIX0 sub 4f
C6 n.PIX1 sub 4f
C7 n.PIX2 sub 4f
C8 n.PIX3 sub 4f
C9 ne.PIX0 sub 4f
C10 ne.PIX1 sub 4f
C11 ne.PIX2 sub 4f
C12 ne.PIX3 sub 4f
C13 e.PIX0 sub 4f
C14 e.PIX1 sub 4f
C15 e.PIX2 sub 4f
C16 e.PIX3 sub 4f
C17 se.PIX0 sub 4f
C18 se.PIX1 sub 4f
C19 se.PIX2 sub 4f
C20 se.PIX3 sub 4f
C21 s.PIX0 sub 4f
C22 s.PIX1 sub 4f
C23 s.PIX2 sub 4f
C24 s.PIX3 sub 4f
C25 sw.PIX0 sub 4f
C26 sw.PIX1 sub 4f
C27 sw.PIX2 sub 4f
C28 sw.PIX3 sub 4f
C29 w.PIX0 sub 4f
C30 w.PIX1 sub 4f
C31 w.PIX2 sub 4f
C32 w.PIX3 sub 4f
C33 nw.PIX0 sub 4f
C34 nw.PIX1 sub 4f
C35 nw.PIX2 sub 4f
C36 nw.PIX3 sub 4f
C37 c.PIX1 c.PIX0 0.02f
C38 c.PIX0 c.PIX1 10a
C39 c.PIX0 c.PIX2 3e-17
C40 c.PIX0 s.PIX2 0.04f
C41 ne.PIX3 e.PIX1 0.03f
C42 c.PIX0 c.Xpix0.S 0.2f
C43 w.PIX1 c.PIX0 5a
