tilecap: node capacitance and electrode coupling of the pixel tile
* ==============================================================================
* tilecap.spice  node capacitance and coupling of the pixel tile
* ==============================================================================
.include ../ip/pixtile.spice

.param vdd = 3.3
.param level = 0.5
.param freq = 1meg

* ---- supplies and lines in integration ----------------------------------------
* Reset off, hold on, deselected. Every line is an AC ground, so each node's
* figure counts its coupling to the lines and to the held neighbours.
Vdd   vdd   0 {vdd}
Vhold vhold 0 0.18
Vclip vclip 0 {vdd * 7 / 11}
Vcol  col   0 {vdd - 1.3}
Rrstn rstn  0   1k
Rrsts rsts  0   1k
Rhold hold  vdd 1k
Rselb selb  vdd 1k

* ---- nodes ---------------------------------------------------------------------
* Each node sits at 0.5 V. One at a time carries 1 V of AC; the others hold.
Vpix0 pix0 0 dc {level} ac 0
Vpix1 pix1 0 dc {level} ac 0
Vpix2 pix2 0 dc {level} ac 0
Vpix3 pix3 0 dc {level} ac 0

Xtile pix0 pix1 pix2 pix3 col rstn rstn rstn rstn rsts rsts rsts rsts
+ hold hold hold hold selb selb selb selb 0 vhold vclip 0 pixtile

.control
set num_threads=1
let omega = 2 * pi * 1e6

* Node 0 driven: its own capacitance and its coupling to 1, 2 and 3
alter vpix0 acmag = 1
ac lin 1 1meg 1meg
let value = -imag(i(vpix0)) / omega * 1e15
set pix0 = $&value
let value = imag(i(vpix1)) / omega * 1e15
set couple01 = $&value
let value = imag(i(vpix2)) / omega * 1e15
set couple02 = $&value
let value = imag(i(vpix3)) / omega * 1e15
set couple03 = $&value
alter vpix0 acmag = 0

* Node 1 driven
alter vpix1 acmag = 1
ac lin 1 1meg 1meg
let value = -imag(i(vpix1)) / omega * 1e15
set pix1 = $&value
let value = imag(i(vpix2)) / omega * 1e15
set couple12 = $&value
let value = imag(i(vpix3)) / omega * 1e15
set couple13 = $&value
alter vpix1 acmag = 0

* Node 2 driven
alter vpix2 acmag = 1
ac lin 1 1meg 1meg
let value = -imag(i(vpix2)) / omega * 1e15
set pix2 = $&value
let value = imag(i(vpix3)) / omega * 1e15
set couple23 = $&value
alter vpix2 acmag = 0

* Node 3 driven
alter vpix3 acmag = 1
ac lin 1 1meg 1meg
let value = -imag(i(vpix3)) / omega * 1e15
set pix3 = $&value
alter vpix3 acmag = 0

* ---- figures -------------------------------------------------------------------
* Side pairs are 0-1, 0-2, 1-3 and 2-3; 0-3 and 1-2 are diagonal
let pix0_ff = $pix0
let pix1_ff = $pix1
let pix2_ff = $pix2
let pix3_ff = $pix3
compose nodes values $pix0 $pix1 $pix2 $pix3
let spread_pct = (vecmax(nodes) - vecmin(nodes)) / mean(nodes) * 100
let couple01_ff = $couple01
let couple02_ff = $couple02
let couple13_ff = $couple13
let couple23_ff = $couple23
let couple03_ff = $couple03
let couple12_ff = $couple12
print pix0_ff pix1_ff pix2_ff pix3_ff spread_pct
print couple01_ff couple02_ff couple13_ff couple23_ff couple03_ff couple12_ff
.endc
.end
