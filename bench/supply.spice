supply: column supply current, active and asleep
* ==============================================================================
* supply.spice  active and power-down supply current
* ==============================================================================
.include ../ip/column.spice
.include photocond.spice

.param vdd = 3.3 vddl = 1.2

* ---- supplies ----------------------------------------------------------------
* Power comes up in 200 ns from an all-zero start (uic): every pixel node
* floats on fA paths through its clip diode, which no operating point resolves
Vdd  vdd  0 PWL(0 0 200n {vdd})
Vddl vddl 0 PWL(0 0 200n {vddl})

* ---- logic inputs ------------------------------------------------------------
* Row 0 selected and the column awake from 1 us to 21 us, CDS tracking, with
* the VRST buffer on as from Lift to Output
Vact act 0 PWL(0 0 1u 0 1.002u {vddl} 21u {vddl} 21.002u 0)
Ren  act en   500
Rsel0 act sel0 500
Rcl  act clamp 500
Rsa  act sample 500
Vone one 0 {vddl}
Rbot one bot 500
Rhd0 one hd0 500
Rhd1 one hd1 500
Rhd2 one hd2 500
Rhd3 one hd3 500
Rs1 0 sel1 500
Rs2 0 sel2 500
Rs3 0 sel3 500
Rn0 0 rn0 500
Rn1 0 rn1 500
Rn2 0 rn2 500
Rn3 0 rn3 500
Rr0 0 rs0 500
Rr1 0 rs1 500
Rr2 0 rs2 500
Rr3 0 rs3 500
Rec 0 ecl 500
Rli act lift 500

* ---- dark photoconductors ----------------------------------------------------
Vlight light 0 0
Xpc0 pix0 light 0 photocond
Xpc1 pix1 light 0 photocond
Xpc2 pix2 light 0 photocond
Xpc3 pix3 light 0 photocond

* ---- column and converter load -----------------------------------------------
Xcol vdd vddl 0 vout pix0 pix1 pix2 pix3 en sel0 sel1 sel2 sel3
+ rn0 rn1 rn2 rn3 rs0 rs1 rs2 rs3 hd0 hd1 hd2 hd3 clamp sample bot ecl lift column
Cadc vout 0 2p

.control
save i(vdd) i(vddl) v(vout)
tran 10n 60u 0 100n uic
let itot = -(i(vdd) + i(vddl))
meas tran active avg itot from = 11u to = 20u
meas tran asleep avg itot from = 45u to = 60u
let active_ua = active * 1e6
let pd_na = asleep * 1e9
print active_ua pd_na
.endc
.end
