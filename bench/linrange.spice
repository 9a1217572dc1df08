linrange: linear range at the column output from sequenced reads
* ==============================================================================
* linrange.spice  linear range from stepped exposures
* ==============================================================================
.include readout.spice

.param vdd = 3.3 vddl = 1.2
* Read pixel: 4 us exposures in units of 2250 lux, about 4400 e- and 0.1 V at
* the output a unit. Coarse steps set the line, and half-unit steps from 8.5
* place the top of the range within about 0.05 V.
.param qe = 0.3 lux0 = 2250 lux1 = 0 lux2 = 0 lux3 = 0
.param dark0 = 0.8f
* Reads start at t0, once the hold and clip references have settled from
* power-up
.param t0 = 20u
.param perlux = {1.602e-19 * 4.09e15 * 400e-12}
.param iphoto = {lux0 * qe * perlux}
.param texpose = 4u

* ---- from t0, reads of row 0 every 12 us: a flush, a dark read and ----------
* 10 exposures
Vstart starts 0 PWL(0 0
+ {t0 + 0.5u} 0 {t0 + 0.502u} {vddl} {t0 + 0.6u} {vddl} {t0 + 0.602u} 0
+ {t0 + 12.5u} 0 {t0 + 12.502u} {vddl} {t0 + 12.6u} {vddl} {t0 + 12.602u} 0
+ {t0 + 24.5u} 0 {t0 + 24.502u} {vddl} {t0 + 24.6u} {vddl} {t0 + 24.602u} 0
+ {t0 + 36.5u} 0 {t0 + 36.502u} {vddl} {t0 + 36.6u} {vddl} {t0 + 36.602u} 0
+ {t0 + 48.5u} 0 {t0 + 48.502u} {vddl} {t0 + 48.6u} {vddl} {t0 + 48.602u} 0
+ {t0 + 60.5u} 0 {t0 + 60.502u} {vddl} {t0 + 60.6u} {vddl} {t0 + 60.602u} 0
+ {t0 + 72.5u} 0 {t0 + 72.502u} {vddl} {t0 + 72.6u} {vddl} {t0 + 72.602u} 0
+ {t0 + 84.5u} 0 {t0 + 84.502u} {vddl} {t0 + 84.6u} {vddl} {t0 + 84.602u} 0
+ {t0 + 96.5u} 0 {t0 + 96.502u} {vddl} {t0 + 96.6u} {vddl} {t0 + 96.602u} 0
+ {t0 + 108.5u} 0 {t0 + 108.502u} {vddl} {t0 + 108.6u} {vddl} {t0 + 108.602u} 0
+ {t0 + 120.5u} 0 {t0 + 120.502u} {vddl} {t0 + 120.6u} {vddl} {t0 + 120.602u} 0
+ {t0 + 132.5u} 0 {t0 + 132.502u} {vddl} {t0 + 132.6u} {vddl} {t0 + 132.602u} 0)
Rstart starts start 200
* One clock burst of 160 cycles a read
Vclk0 clk0 0 PULSE(0 {vddl} {t0 + 0.2u} 2n 2n 23n 50n 160)
Vclk1 clk1 clk0 PULSE(0 {vddl} {t0 + 12.2u} 2n 2n 23n 50n 160)
Vclk2 clk2 clk1 PULSE(0 {vddl} {t0 + 24.2u} 2n 2n 23n 50n 160)
Vclk3 clk3 clk2 PULSE(0 {vddl} {t0 + 36.2u} 2n 2n 23n 50n 160)
Vclk4 clk4 clk3 PULSE(0 {vddl} {t0 + 48.2u} 2n 2n 23n 50n 160)
Vclk5 clk5 clk4 PULSE(0 {vddl} {t0 + 60.2u} 2n 2n 23n 50n 160)
Vclk6 clk6 clk5 PULSE(0 {vddl} {t0 + 72.2u} 2n 2n 23n 50n 160)
Vclk7 clk7 clk6 PULSE(0 {vddl} {t0 + 84.2u} 2n 2n 23n 50n 160)
Vclk8 clk8 clk7 PULSE(0 {vddl} {t0 + 96.2u} 2n 2n 23n 50n 160)
Vclk9 clk9 clk8 PULSE(0 {vddl} {t0 + 108.2u} 2n 2n 23n 50n 160)
Vclk10 clk10 clk9 PULSE(0 {vddl} {t0 + 120.2u} 2n 2n 23n 50n 160)
Vclk11 clks clk10 PULSE(0 {vddl} {t0 + 132.2u} 2n 2n 23n 50n 160)
Rclk clks clk 200
Rrow0 0 row0 200
Rrow1 0 row1 200

* ---- light: the exposure before each read, in units of lux0 -------------------
* Each exposure starts once the previous read has ended and ends 0.55 us
* before the next one starts
Vlight0 light0 0 PWL(0 0
+ {t0 + 19.95u} 0 {t0 + 19.96u} 3 {t0 + 23.95u} 3 {t0 + 23.96u} 0
+ {t0 + 31.95u} 0 {t0 + 31.96u} 6 {t0 + 35.95u} 6 {t0 + 35.96u} 0
+ {t0 + 43.95u} 0 {t0 + 43.96u} 8.5 {t0 + 47.95u} 8.5 {t0 + 47.96u} 0
+ {t0 + 55.95u} 0 {t0 + 55.96u} 9 {t0 + 59.95u} 9 {t0 + 59.96u} 0
+ {t0 + 67.95u} 0 {t0 + 67.96u} 9.5 {t0 + 71.95u} 9.5 {t0 + 71.96u} 0
+ {t0 + 79.95u} 0 {t0 + 79.96u} 10 {t0 + 83.95u} 10 {t0 + 83.96u} 0
+ {t0 + 91.95u} 0 {t0 + 91.96u} 10.5 {t0 + 95.95u} 10.5 {t0 + 95.96u} 0
+ {t0 + 103.95u} 0 {t0 + 103.96u} 11 {t0 + 107.95u} 11 {t0 + 107.96u} 0
+ {t0 + 115.95u} 0 {t0 + 115.96u} 11.5 {t0 + 119.95u} 11.5 {t0 + 119.96u} 0
+ {t0 + 127.95u} 0 {t0 + 127.96u} 12 {t0 + 131.95u} 12 {t0 + 131.96u} 0)
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

* Charge of one unit of exposure in electrons, as a node voltage
Bstep nstep 0 V = {iphoto * texpose / 1.602e-19}
Rstep nstep 0 1meg

.control
save v(vout) v(valid) v(nstep) v(light0)
tran 5n 160.5u 0 50n uic

* ---- VOUT late in each read's Output phase, and the light before it -------------
meas tran nstep find v(nstep) at = 1u
meas tran tvf when v(valid) = 0.6 rise = 1
meas tran tv0 when v(valid) = 0.6 rise = 2
let ts0 = tv0 + 400n
meas tran read0 find v(vout) at = $&ts0
meas tran level0 max v(light0) from = $&tvf to = $&tv0
meas tran tv1 when v(valid) = 0.6 rise = 3
let ts1 = tv1 + 400n
meas tran read1 find v(vout) at = $&ts1
meas tran level1 max v(light0) from = $&tv0 to = $&tv1
meas tran tv2 when v(valid) = 0.6 rise = 4
let ts2 = tv2 + 400n
meas tran read2 find v(vout) at = $&ts2
meas tran level2 max v(light0) from = $&tv1 to = $&tv2
meas tran tv3 when v(valid) = 0.6 rise = 5
let ts3 = tv3 + 400n
meas tran read3 find v(vout) at = $&ts3
meas tran level3 max v(light0) from = $&tv2 to = $&tv3
meas tran tv4 when v(valid) = 0.6 rise = 6
let ts4 = tv4 + 400n
meas tran read4 find v(vout) at = $&ts4
meas tran level4 max v(light0) from = $&tv3 to = $&tv4
meas tran tv5 when v(valid) = 0.6 rise = 7
let ts5 = tv5 + 400n
meas tran read5 find v(vout) at = $&ts5
meas tran level5 max v(light0) from = $&tv4 to = $&tv5
meas tran tv6 when v(valid) = 0.6 rise = 8
let ts6 = tv6 + 400n
meas tran read6 find v(vout) at = $&ts6
meas tran level6 max v(light0) from = $&tv5 to = $&tv6
meas tran tv7 when v(valid) = 0.6 rise = 9
let ts7 = tv7 + 400n
meas tran read7 find v(vout) at = $&ts7
meas tran level7 max v(light0) from = $&tv6 to = $&tv7
meas tran tv8 when v(valid) = 0.6 rise = 10
let ts8 = tv8 + 400n
meas tran read8 find v(vout) at = $&ts8
meas tran level8 max v(light0) from = $&tv7 to = $&tv8
meas tran tv9 when v(valid) = 0.6 rise = 11
let ts9 = tv9 + 400n
meas tran read9 find v(vout) at = $&ts9
meas tran level9 max v(light0) from = $&tv8 to = $&tv9
meas tran tv10 when v(valid) = 0.6 rise = 12
let ts10 = tv10 + 400n
meas tran read10 find v(vout) at = $&ts10
meas tran level10 max v(light0) from = $&tv9 to = $&tv10
print nstep
.endc
.end
