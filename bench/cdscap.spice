cdscap: capacitance at X and Y of the CDS stage in the Output state
* ==============================================================================
* cdscap.spice  parasitic and held capacitance at X and Y
* ==============================================================================
.include ../ip/cds.spice

.param vdd = 3.3 vclamp = 1.6

* ---- supplies ----------------------------------------------------------------
Vdd    vdd    0 {vdd}
Vclamp vclamp 0 {vclamp}

* ---- Output state ------------------------------------------------------------
* CLAMP and SAMPLE open, BOT closed, each line through a driver's resistance.
* The sample lines also have a 1 Tohm path to the other level, which the
* last run swaps to close SAMPLE.
Vlow  low  0 0
Vhigh high 0 {vdd}
Rcl  low  clamp   500
Rclb high clampb  500
Rsa  low  sample  500
Rsah high sample  1e12
Rsab high sampleb 500
Rsabl low sampleb 1e12
Rbo  high bot     500
Rbob low  botb    500

* ---- COL drive ---------------------------------------------------------------
* COL first follows X, so Cc carries no current and the current into X sees
* only the parasitic beside Cc; then COL is held at AC ground.
Ecol col 0 xcds.x 0 1

* ---- floating nodes ----------------------------------------------------------
* 1 Tohm sets the DC level of X and Y and is far above their reactance at
* 100 kHz; an AC current into each node gives its capacitance
Rx xcds.x vclamp 1e12
Ry y      vclamp 1e12
Ix 0 xcds.x dc 0 ac 1
Iy 0 y      dc 0 ac 0

Xcds col y vclamp clamp clampb sample sampleb bot botb vdd 0 cds

.control
* ---- X beside Cc -------------------------------------------------------------
ac lin 1 100k 100k
let c = 1e15 / (2 * pi * 100k * abs(v(xcds.x)))
set x_par = $&c

* ---- X with COL at AC ground: Cc and its parasitic ---------------------------
alter @ecol[gain] = 0
ac lin 1 100k 100k
let c = 1e15 / (2 * pi * 100k * abs(v(xcds.x)))
set x_held = $&c

* ---- Y with B at ground through BOT: Cs and its parasitic --------------------
alter @ix[acmag] = 0
alter @iy[acmag] = 1
ac lin 1 100k 100k
let c = 1e15 / (2 * pi * 100k * abs(v(y)))
set y_held = $&c

* ---- X and Y joined by SAMPLE, as at the reset sample -------------------------
alter rsa = 1e12
alter rsah = 500
alter rsab = 1e12
alter rsabl = 500
alter @ix[acmag] = 1
alter @iy[acmag] = 0
ac lin 1 100k 100k
let c = 1e15 / (2 * pi * 100k * abs(v(xcds.x)))
set joined = $&c

* ---- sum ---------------------------------------------------------------------
* A step on COL reaches the joined node through Cc (with the wiring between
* X and COL) against all that is held there
let x_par_ff    = $x_par
let x_held_ff   = $x_held
let y_held_ff   = $y_held
let joined_ff   = $joined
let cc_ff       = x_held_ff - x_par_ff
let cds_gain    = cc_ff / joined_ff
print x_par_ff x_held_ff y_held_ff joined_ff cc_ff cds_gain
.endc
.end
