* ==============================================================================
* readout.spice  column driven by its sequencer, shared by the read benches
* ==============================================================================
* A bench sets vdd, vddl, the lux and qe of each pixel and the film's dark
* current of pixel 0 (dark0), and drives clk, start, row1, row0 and light0 to
* light3.
.include ../ip/column.spice
.include photocond.spice

* Digital edges are placed by the bridges, not by the truncation error, so the
* solver keeps its usual trtol beside the XSPICE devices
.option xtrtol=7

* The default gmin of 1 pS across the clip diode drives about 1.5 pA into the
* read node, about 1% of the gain's photocurrent, so every read bench holds
* gmin at the specification's bound
.option gmin=1e-15

* ---- supplies ----------------------------------------------------------------
* Power comes up in 200 ns from an all-zero start (uic): every pixel node
* floats on fA paths through its clip diode, which no operating point resolves
Vdd  vdd  0 PWL(0 0 200n {vdd})
Vddl vddl 0 PWL(0 0 200n {vddl})

* ---- clock and reset ---------------------------------------------------------
* A bench drives clk with one 20 MHz burst a read, each a PULSE source with
* its own count, in series: the clock then stops between reads, where the idle
* sequencer changes nothing and the solver can take long steps. A clock made
* inside the co-simulation schedules its own events instead, and every step
* the solver rejects after one reads there as time reversal.
Vrst rsts 0 PWL(0 0 200n 0 202n {vddl})
Rrst rsts rstn 200
Aclk [clk rstn start row1 row0] [dclk drstn dstart drow1 drow0] tologic
.model tologic adc_bridge in_low = 0.4 in_high = 0.7 rise_delay = 1n fall_delay = 1n

* ---- sequencer ---------------------------------------------------------------
Aseq [dclk drstn dstart drow1 drow0]
+ [den dclamp dsample dbot decl dlift dvalid dsel3 dsel2 dsel1 dsel0 drn3 drn2 drn1 drn0
+  drs3 drs2 drs1 drs0 dhd3 dhd2 dhd1 dhd0] seqm
.model seqm d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq_cosim.vvp"]

Aout [den dclamp dsample dbot decl dlift dvalid dsel3 dsel2 dsel1 dsel0 drn3 drn2 drn1 drn0
+  drs3 drs2 drs1 drs0 dhd3 dhd2 dhd1 dhd0]
+ [ena clampa samplea bota ecla lifta valid sela3 sela2 sela1 sela0 rna3 rna2 rna1 rna0
+  rsa3 rsa2 rsa1 rsa0 hda3 hda2 hda1 hda0] tovolts
.model tovolts dac_bridge out_low = 0 out_high = {vddl} t_rise = 5n t_fall = 5n

* Sequencer outputs reach the level shifters through the standard cells'
* output resistance
Ren  ena  en  500
Rcl  clampa clamp 500
Rsa  samplea sample 500
Rbo  bota bot 500
Rec  ecla ecl 500
Rli  lifta lift 500
Rs0  sela0 sel0 500
Rs1  sela1 sel1 500
Rs2  sela2 sel2 500
Rs3  sela3 sel3 500
Rn0  rna0 rn0 500
Rn1  rna1 rn1 500
Rn2  rna2 rn2 500
Rn3  rna3 rn3 500
Rr0  rsa0 rs0 500
Rr1  rsa1 rs1 500
Rr2  rsa2 rs2 500
Rr3  rsa3 rs3 500
Rh0  hda0 hd0 500
Rh1  hda1 hd1 500
Rh2  hda2 hd2 500
Rh3  hda3 hd3 500

* ---- photoconductors --------------------------------------------------------
Xpc0 pix0 light0 0 photocond lux = {lux0} qe = {qe} dark = {dark0}
Xpc1 pix1 light1 0 photocond lux = {lux1} qe = {qe}
Xpc2 pix2 light2 0 photocond lux = {lux2} qe = {qe}
Xpc3 pix3 light3 0 photocond lux = {lux3} qe = {qe}

* ---- column and converter load -----------------------------------------------
Xcol vdd vddl 0 vout pix0 pix1 pix2 pix3 en sel0 sel1 sel2 sel3
+ rn0 rn1 rn2 rn3 rs0 rs1 rs2 rs3 hd0 hd1 hd2 hd3 clamp sample bot ecl lift column
Cadc vout 0 2p

