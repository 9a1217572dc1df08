supply: column supply current through one read and the sleep after it
* ==============================================================================
* supply.spice  column supply current, awake and asleep
* ==============================================================================
.include readout.spice

.param vdd = 3.3 vddl = 1.2
.param qe = 0.3 lux0 = 0 lux1 = 0 lux2 = 0 lux3 = 0
.param dark0 = 0.8f

* ---- one read of row 0 -------------------------------------------------------
* It starts 20 us after power-up, once the hold and clip references have
* settled, and the clock stops after it. The read runs every phase, so the
* VRST buffer draws only while LIFT is high.
.param t0 = 20u
Vstart starts 0 PWL(0 0 {t0 + 0.51u} 0 {t0 + 0.512u} {vddl} {t0 + 0.61u} {vddl} {t0 + 0.612u} 0)
Rstart starts start 200
Vclk clks 0 PULSE(0 {vddl} {t0 + 0.2u} 2n 2n 23n 50n 160)
Rclk clks clk 200
Rrow0 0 row0 200
Rrow1 0 row1 200
Rlight0 light0 0 1
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

.control
set num_threads=1
save i(vdd) i(vddl) v(ena) v(clampa) v(lifta)
tran 10n 60u 0 50n uic
let icolumn = -(i(vdd) + i(vddl))

* ---- awake: EN's rise to its fall, and the end of Settle ----------------------
meas tran ten when v(ena) = 0.6 rise = 1
meas tran tsleep when v(ena) = 0.6 fall = 1
meas tran tclamp when v(clampa) = 0.6 fall = 1
let tsettle = tclamp - 1u
meas tran column_read avg icolumn from = $&ten to = $&tsleep
meas tran column_settle avg icolumn from = $&tsettle to = $&tclamp
let read_ua = column_read * 1e6
let settle_ua = column_settle * 1e6
let awake_us = (tsleep - ten) * 1e6

* ---- lift: the VRST buffer's window -------------------------------------------
meas tran tlift when v(lifta) = 0.6 rise = 1
meas tran tdrop when v(lifta) = 0.6 fall = 1
let lift_us = (tdrop - tlift) * 1e6

* ---- asleep: from 15 us after the read -----------------------------------------
meas tran column_asleep avg icolumn from = 45u to = 60u
let asleep_na = column_asleep * 1e9
print read_ua settle_ua awake_us lift_us asleep_na
.endc
.end
