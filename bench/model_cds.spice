model_cds: CDS and buffer gain and offset from sequenced reads of a driven column line
* ==============================================================================
* model_cds.spice  CDS and buffer chords, powered-down output
* ==============================================================================
.include ../ip/drivers.spice

.param vdd = 3.3 vddl = 1.2
* The script sets COL's reset level and the dark signal's height above it
* from the follower bench
.param col_reset = 1.29 dcol_dark = 0.15
.param dcol1 = {dcol_dark} dcol2 = {dcol_dark + 0.1} dcol3 = {dcol_dark + 0.2}
.csparam dcol1 = {dcol1}
.csparam dcol3 = {dcol3}
.csparam cycle = {cycle}

* ---- supplies ----------------------------------------------------------------
Vdd  vdd  0 PWL(0 0 200n {vdd})
Vddl vddl 0 PWL(0 0 200n {vddl})

* ---- read lines ----------------------------------------------------------------
* The stage and the buffer see only EN, CLAMP, SAMPLE, BOT, ECL and LIFT, so
* these come as periodic lines in the sequencer's phase cycles (20 MHz,
* edges as its bridges make them) rather than from the sequencer, whose clock
* would cost a time step every edge. A read of 147 cycles starts every 9 us
* from w0; the first read only wakes the column.
*   EN      cycles 0 to 130 (Wake to Output)
*   CLAMP   0 to 80 (Wake and Settle)
*   SAMPLE  0 to 118 (opens on Sample's second cycle)
*   BOT     open 117 to 119
*   ECL     82 to 130
*   LIFT    91 to 146
.param cycle = 50n period = 9u
.param w0 = 2.5u w1 = {w0 + period} w2 = {w1 + period} w3 = {w2 + period}
.param edge = 5n
Ven  ena 0 PULSE(0 {vddl} {w0} {edge} {edge} {130 * cycle - edge} {period})
Vcl  clampa 0 PULSE(0 {vddl} {w0} {edge} {edge} {80 * cycle - edge} {period})
Vsa  samplea 0 PULSE(0 {vddl} {w0} {edge} {edge} {118 * cycle - edge} {period})
Vbo  bota 0 PULSE({vddl} 0 {w0 + 117 * cycle} {edge} {edge} {2 * cycle - edge} {period})
Vec  ecla 0 PULSE(0 {vddl} {w0 + 82 * cycle} {edge} {edge} {48 * cycle - edge} {period})
Vli  lifta 0 PULSE(0 {vddl} {w0 + 91 * cycle} {edge} {edge} {55 * cycle - edge} {period})
Ren  ena en 500
Rcl  clampa clamp 500
Rsa  samplea sample 500
Rbo  bota bot 500
Rec  ecla ecl 500
Rli  lifta lift 500

* Rows stay deselected and in integration: no tile is attached
Rsel sel0 0 1
Rsel1 sel1 sel0 1
Rsel2 sel2 sel0 1
Rsel3 sel3 sel0 1
Rrn0 rn0 0 1
Rrn1 rn1 rn0 1
Rrn2 rn2 rn0 1
Rrn3 rn3 rn0 1
Rrs0 rs0 0 1
Rrs1 rs1 rs0 1
Rrs2 rs2 rs0 1
Rrs3 rs3 rs0 1
Vhd hd0 0 {vddl}
Rhd1 hd1 hd0 1
Rhd2 hd2 hd0 1
Rhd3 hd3 hd0 1

* ---- column without its tile ------------------------------------------------------
* The column line is driven as a follower would drive it: at the signal level
* through CLAMP's fall, then at the reset level from Flush on (cycle 83)
Vcol col 0 PWL(0 {col_reset + dcol1}
+ {w0 + 83 * cycle} {col_reset + dcol1} {w0 + 85 * cycle} {col_reset} {w0 + 8u} {col_reset} {w0 + 8.2u} {col_reset + dcol1}
+ {w1 + 83 * cycle} {col_reset + dcol1} {w1 + 85 * cycle} {col_reset} {w1 + 8u} {col_reset} {w1 + 8.2u} {col_reset + dcol2}
+ {w2 + 83 * cycle} {col_reset + dcol2} {w2 + 85 * cycle} {col_reset} {w2 + 8u} {col_reset} {w2 + 8.2u} {col_reset + dcol3}
+ {w3 + 83 * cycle} {col_reset + dcol3} {w3 + 85 * cycle} {col_reset})

Xdrv en clamp sample bot ecl lift sel0 sel1 sel2 sel3 rn0 rn1 rn2 rn3 rs0 rs1 rs2 rs3 hd0 hd1 hd2 hd3
+ enh enb clh clb sah sab boh bob ech ecb selb0 selb1 selb2 selb3
+ rnh0 rnh1 rnh2 rnh3 rsh0 rsh1 rsh2 rsh3 hdh0 hdh1 hdh2 hdh3 vrst vlift vdd vddl 0 drivers
Xbias enh enb vbp vbn vecl vclamp vlift vdd 0 bias
Xload col vbp vecl vclamp ech ecb enb vdd 0 colload
Xcds col y vclamp clh clb sah sab boh bob vdd 0 cds
Xota y vout vout vbn enh enb vdd 0 ota
Cadc vout 0 2p

.control
set num_threads=1
save v(col) v(y) v(vout) v(clamp) v(sample) v(en)
tran 5n 38u 0 50n uic

* ---- each read late in Output, as the cg bench takes it ----------------------------
meas tran tclamp1 when v(clamp) = 0.6 fall = 2
meas tran tsample1 when v(sample) = 0.6 fall = 2
let tout1 = tsample1 + 2 * cycle + 400n
meas tran tclamp3 when v(clamp) = 0.6 fall = 4
meas tran tsample3 when v(sample) = 0.6 fall = 4
let tout3 = tsample3 + 2 * cycle + 400n
meas tran tsample2 when v(sample) = 0.6 fall = 3
let tout2 = tsample2 + 2 * cycle + 400n
meas tran col_signal1 find v(col) at = $&tclamp1
meas tran col_reset1 find v(col) at = $&tsample1
meas tran col_signal3 find v(col) at = $&tclamp3
meas tran col_reset3 find v(col) at = $&tsample3
meas tran y1 find v(y) at = $&tout1
meas tran y2 find v(y) at = $&tout2
meas tran y3 find v(y) at = $&tout3
meas tran vout1 find v(vout) at = $&tout1
meas tran vout3 find v(vout) at = $&tout3
meas tran tsleep when v(en) = 0.6 fall = 4
let tdown = tsleep + 1u
meas tran pd_out_v find v(vout) at = $&tdown

* ---- chords from the dark signal to 0.2 V above it --------------------------------
* The CDS input is the column's move from the clamp to the sample
let swing1 = col_reset1 - col_signal1
let swing3 = col_reset3 - col_signal3
let cds_gain = (y3 - y1) / (swing3 - swing1)
let cds_offset_v = y1 - cds_gain * swing1
let cds_mid_error_v = y2 - (cds_offset_v - cds_gain * (dcol1 + dcol3) / 2)
let buf_gain = (vout3 - vout1) / (y3 - y1)
let buf_offset_v = vout1 - buf_gain * y1
print swing1 swing3 y1 y2 y3 vout1 vout3
print cds_gain cds_offset_v cds_mid_error_v buf_gain buf_offset_v pd_out_v
.endc
.end
