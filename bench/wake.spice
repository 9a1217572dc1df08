wake: buffer output settling after enable, dark to top of window
* ==============================================================================
* wake.spice  buffer settling from power-down at three pixel levels
* ==============================================================================
.include ../ip/column.spice
.include photocond.spice

.param vdd = 3.3 vddl = 1.2

* ---- timing ------------------------------------------------------------------
* A first read of row 0 at tp resets rows 0 to 2 through the lift, and rows 1
* and 2 are then lit to their levels. The column wakes from a settled sleep
* at t1 (row 2, top of the linear window), t2 (row 0, dark) and t3 (row 1,
* mid-window). Each wake keeps CLAMP and SAMPLE closed for hw, past the read's
* clamp release at 4.0 us, so the level that VOUT settles to is known, and
* then ends as a read does: CLAMP opens, the row is flushed and lifted with
* ECL on, sampled, and released and held after the sleep. Every wake so
* starts from the column line and clamp node that a read leaves. The order
* puts the top level after a dark read, where X starts near VCLAMP and COL
* climbs the whole way, and the dark level after a bright read, where X rises
* furthest at the wake and lifts COL above its level through Cc.
.param tp = 2u cp = 4u hw = 5u
.param t1 = 20u t2 = 30u t3 = 40u
.param c1 = {t1 + hw} c2 = {t2 + hw} c3 = {t3 + hw}
.param top = 1.57 mid = 0.94
.csparam t1 = {t1} t2 = {t2} t3 = {t3} hw = {hw}

* ---- supplies ----------------------------------------------------------------
* Power comes up in 200 ns from an all-zero start (uic): every pixel node
* floats on fA paths through its clip diode, which no operating point resolves
Vdd  vdd  0 PWL(0 0 200n {vdd})
Vddl vddl 0 PWL(0 0 200n {vddl})

* ---- column lines ------------------------------------------------------------
* The sequencer's lines reach the level shifters through the standard cells'
* output resistance, with 5 ns edges. From each clamp release c: HOLD falls
* with CLAMP, RSTN, RSTS and ECL rise at c + 50 ns and LIFT at c + 0.55 us,
* the column sleeps at c + 2.05 us with SAMPLE opening, RSTN falls at
* c + 2.3 us, RSTS at c + 2.8 us, and HOLD rises as LIFT falls at c + 2.85 us.
* BOT stays closed and the read's sample and output cycles are left out, since
* the held level on Cs only sets where Y starts at the next wake.
Ven ens 0 PWL(0 0
+ {tp} 0 {tp+5n} {vddl} {cp+2.05u} {vddl} {cp+2.055u} 0
+ {t1} 0 {t1+5n} {vddl} {c1+2.05u} {vddl} {c1+2.055u} 0
+ {t2} 0 {t2+5n} {vddl} {c2+2.05u} {vddl} {c2+2.055u} 0
+ {t3} 0 {t3+5n} {vddl} {c3+2.05u} {vddl} {c3+2.055u} 0)
Ren ens en 500

Vcl cls 0 PWL(0 0
+ {tp} 0 {tp+5n} {vddl} {cp} {vddl} {cp+5n} 0
+ {t1} 0 {t1+5n} {vddl} {c1} {vddl} {c1+5n} 0
+ {t2} 0 {t2+5n} {vddl} {c2} {vddl} {c2+5n} 0
+ {t3} 0 {t3+5n} {vddl} {c3} {vddl} {c3+5n} 0)
Rcl cls clamp 500

Vsa sas 0 PWL(0 0
+ {tp} 0 {tp+5n} {vddl} {cp+2.05u} {vddl} {cp+2.055u} 0
+ {t1} 0 {t1+5n} {vddl} {c1+2.05u} {vddl} {c1+2.055u} 0
+ {t2} 0 {t2+5n} {vddl} {c2+2.05u} {vddl} {c2+2.055u} 0
+ {t3} 0 {t3+5n} {vddl} {c3+2.05u} {vddl} {c3+2.055u} 0)
Rsa sas sample 500

Vone one 0 {vddl}
Rbo one bot 500

Vec ecs 0 PWL(0 0
+ {cp+50n} 0 {cp+55n} {vddl} {cp+2.05u} {vddl} {cp+2.055u} 0
+ {c1+50n} 0 {c1+55n} {vddl} {c1+2.05u} {vddl} {c1+2.055u} 0
+ {c2+50n} 0 {c2+55n} {vddl} {c2+2.05u} {vddl} {c2+2.055u} 0
+ {c3+50n} 0 {c3+55n} {vddl} {c3+2.05u} {vddl} {c3+2.055u} 0)
Rec ecs ecl 500

Vli lis 0 PWL(0 0
+ {cp+0.55u} 0 {cp+0.555u} {vddl} {cp+2.85u} {vddl} {cp+2.855u} 0
+ {c1+0.55u} 0 {c1+0.555u} {vddl} {c1+2.85u} {vddl} {c1+2.855u} 0
+ {c2+0.55u} 0 {c2+0.555u} {vddl} {c2+2.85u} {vddl} {c2+2.855u} 0
+ {c3+0.55u} 0 {c3+0.555u} {vddl} {c3+2.85u} {vddl} {c3+2.855u} 0)
Rli lis lift 500

* ---- row lines ---------------------------------------------------------------
* Row 0 is read at tp and t2, row 2 at t1 and row 1 at t3; the first read
* resets all three. The drivers shape RSTN's fall.
Vs0 s0s 0 PWL(0 0
+ {tp} 0 {tp+5n} {vddl} {cp+2.05u} {vddl} {cp+2.055u} 0
+ {t2} 0 {t2+5n} {vddl} {c2+2.05u} {vddl} {c2+2.055u} 0)
Rs0 s0s sel0 500
Vs1 s1s 0 PWL(0 0 {t3} 0 {t3+5n} {vddl} {c3+2.05u} {vddl} {c3+2.055u} 0)
Rs1 s1s sel1 500
Vs2 s2s 0 PWL(0 0 {t1} 0 {t1+5n} {vddl} {c1+2.05u} {vddl} {c1+2.055u} 0)
Rs2 s2s sel2 500

Vn0 n0s 0 PWL(0 0
+ {cp+50n} 0 {cp+55n} {vddl} {cp+2.3u} {vddl} {cp+2.305u} 0
+ {c2+50n} 0 {c2+55n} {vddl} {c2+2.3u} {vddl} {c2+2.305u} 0)
Rn0 n0s rn0 500
Vn1 n1s 0 PWL(0 0
+ {cp+50n} 0 {cp+55n} {vddl} {cp+2.3u} {vddl} {cp+2.305u} 0
+ {c3+50n} 0 {c3+55n} {vddl} {c3+2.3u} {vddl} {c3+2.305u} 0)
Rn1 n1s rn1 500
Vn2 n2s 0 PWL(0 0
+ {cp+50n} 0 {cp+55n} {vddl} {cp+2.3u} {vddl} {cp+2.305u} 0
+ {c1+50n} 0 {c1+55n} {vddl} {c1+2.3u} {vddl} {c1+2.305u} 0)
Rn2 n2s rn2 500

Vr0 r0s 0 PWL(0 0
+ {cp+50n} 0 {cp+55n} {vddl} {cp+2.8u} {vddl} {cp+2.805u} 0
+ {c2+50n} 0 {c2+55n} {vddl} {c2+2.8u} {vddl} {c2+2.805u} 0)
Rr0 r0s rs0 500
Vr1 r1s 0 PWL(0 0
+ {cp+50n} 0 {cp+55n} {vddl} {cp+2.8u} {vddl} {cp+2.805u} 0
+ {c3+50n} 0 {c3+55n} {vddl} {c3+2.8u} {vddl} {c3+2.805u} 0)
Rr1 r1s rs1 500
Vr2 r2s 0 PWL(0 0
+ {cp+50n} 0 {cp+55n} {vddl} {cp+2.8u} {vddl} {cp+2.805u} 0
+ {c1+50n} 0 {c1+55n} {vddl} {c1+2.8u} {vddl} {c1+2.805u} 0)
Rr2 r2s rs2 500

Vh0 h0s 0 PWL(0 0 200n {vddl}
+ {cp} {vddl} {cp+5n} 0 {cp+2.85u} 0 {cp+2.855u} {vddl}
+ {c2} {vddl} {c2+5n} 0 {c2+2.85u} 0 {c2+2.855u} {vddl})
Rh0 h0s hd0 500
Vh1 h1s 0 PWL(0 0 200n {vddl}
+ {cp} {vddl} {cp+5n} 0 {cp+2.85u} 0 {cp+2.855u} {vddl}
+ {c3} {vddl} {c3+5n} 0 {c3+2.85u} 0 {c3+2.855u} {vddl})
Rh1 h1s hd1 500
Vh2 h2s 0 PWL(0 0 200n {vddl}
+ {cp} {vddl} {cp+5n} 0 {cp+2.85u} 0 {cp+2.855u} {vddl}
+ {c1} {vddl} {c1+5n} 0 {c1+2.85u} 0 {c1+2.855u} {vddl})
Rh2 h2s hd2 500

* Row 3 integrates, deselected
Rh3 one hd3 500
Rs3 0 sel3 500
Rn3 0 rn3 500
Rr3 0 rs3 500

* ---- light -------------------------------------------------------------------
* Pixel 0 stays dark. Pixels 1 and 2 are lit from 8 us to 14 us, and the
* light on each falls in proportion to what is left of the node's way to its
* level over the last 20 mV, so every corner wakes from the same levels
* whatever its node capacitance
Vwin win 0 PWL(0 0 8u 0 8.01u 1 14u 1 14.01u 0)
Rwin win 0 1meg
Blight1 light1 0 V = v(win) * max(0, min(1, ({mid} - v(pix1)) / 20m))
Blight2 light2 0 V = v(win) * max(0, min(1, ({top} - v(pix2)) / 20m))
Vdark light0 0 0
Xpc0 pix0 light0 0 photocond
Xpc1 pix1 light1 0 photocond lux = 40k
Xpc2 pix2 light2 0 photocond lux = 40k
Xpc3 pix3 light0 0 photocond

* ---- column and converter load -----------------------------------------------
Xcol vdd vddl 0 vout pix0 pix1 pix2 pix3 en sel0 sel1 sel2 sel3
+ rn0 rn1 rn2 rn3 rs0 rs1 rs2 rs3 hd0 hd1 hd2 hd3 clamp sample bot ecl lift column
Cadc vout 0 2p

.control
save v(vout) v(ens) v(xcol.col) v(xcol.vclamp) v(pix0) v(pix1) v(pix2)
tran 5n 45u 0 40n uic

* ---- each wake ---------------------------------------------------------------
* VOUT's final level is its mean over the last 0.5 us before CLAMP opens. The
* settling time runs from EN to the last time VOUT leaves a 1 mV band around
* that level; a wake that never enters the band reads as the whole hold.
* COL and VCLAMP are compared with their own final levels 4.0 us after EN,
* where a read releases the clamp.
let twake = vector(3)
let twake[0] = t1
let twake[1] = t2
let twake[2] = t3
let settle = vector(3)
let col_off = vector(3)
let vclamp_off = vector(3)
let pix_level = vector(3)
let k = 0
while k lt 3
  let tstart = twake[k]
  let tbefore = tstart - 0.1u
  let tend = tstart + hw - 1n
  let tfrom = tend - 0.5u
  let tclamp = tstart + 4.0u
  let nwake = k + 2
  meas tran ten when v(ens) = 0.6 rise = $&nwake
  meas tran vfinal avg v(vout) from = $&tfrom to = $&tend
  meas tran colfinal avg v(xcol.col) from = $&tfrom to = $&tend
  meas tran clfinal avg v(xcol.vclamp) from = $&tfrom to = $&tend
  meas tran colopen find v(xcol.col) at = $&tclamp
  meas tran clopen find v(xcol.vclamp) at = $&tclamp
  if k eq 0
    meas tran pixwake find v(pix2) at = $&tbefore
  end
  if k eq 1
    meas tran pixwake find v(pix0) at = $&tbefore
  end
  if k eq 2
    meas tran pixwake find v(pix1) at = $&tbefore
  end
  let error = abs(v(vout) - vfinal) * (time gt ten) * (time lt tend)
  meas tran tlast when error = 1m fall = last
  let settle[k] = (tlast - ten) * 1e6
  let col_off[k] = abs(colopen - colfinal) * 1e3
  let vclamp_off[k] = abs(clopen - clfinal) * 1e3
  let pix_level[k] = pixwake
  let k = k + 1
end

* ---- figures -----------------------------------------------------------------
let settle_top_us  = settle[0]
let settle_dark_us = settle[1]
let settle_mid_us  = settle[2]
let settle_us      = vecmax(settle)
let col_top_mv     = col_off[0]
let col_dark_mv    = col_off[1]
let col_mid_mv     = col_off[2]
let col_mv         = vecmax(col_off)
let vclamp_top_mv  = vclamp_off[0]
let vclamp_dark_mv = vclamp_off[1]
let vclamp_mid_mv  = vclamp_off[2]
let vclamp_mv      = vecmax(vclamp_off)
let pix_top_v      = pix_level[0]
let pix_dark_v     = pix_level[1]
let pix_mid_v      = pix_level[2]
print settle_dark_us settle_mid_us settle_top_us settle_us
print col_dark_mv col_mid_mv col_top_mv col_mv
print vclamp_dark_mv vclamp_mid_mv vclamp_top_mv vclamp_mv
print pix_dark_v pix_mid_v pix_top_v
.endc
.end
