linrange: linear range at the column output from sequenced reads
* ==============================================================================
* linrange.spice  linear range, stepped exposures and column DC sweep
* ==============================================================================
.include readout.spice

.param vdd = 3.3 vddl = 1.2
* Read pixel: 4 us exposures stepping by 3000 lux each, about 6000 e- a step
.param qe = 0.3 lux0 = 3000 lux1 = 0 lux2 = 0 lux3 = 0
.param perlux = {1.602e-19 * 4.09e15 * 400e-12}
.param iphoto = {lux0 * qe * perlux}
.param texpose = 4u

* ---- reads of row 0 every 12 us: the flush, a dark read, then 10 growing exposures -------
Vstart starts 0 PWL(0 0 0.5u 0 0.502u {vddl} 0.6u {vddl} 0.602u 0 12.5u 0
+ 12.502u {vddl} 12.6u {vddl} 12.602u 0 24.5u 0 24.502u {vddl} 24.6u {vddl}
+ 24.602u 0 36.5u 0 36.502u {vddl} 36.6u {vddl} 36.602u 0 48.5u 0 48.502u {vddl}
+ 48.6u {vddl} 48.602u 0 60.5u 0 60.502u {vddl} 60.6u {vddl} 60.602u 0 72.5u 0
+ 72.502u {vddl} 72.6u {vddl} 72.602u 0 84.5u 0 84.502u {vddl} 84.6u {vddl}
+ 84.602u 0 96.5u 0 96.502u {vddl} 96.6u {vddl} 96.602u 0 108.5u 0
+ 108.502u {vddl} 108.6u {vddl} 108.602u 0 120.5u 0 120.502u {vddl}
+ 120.6u {vddl} 120.602u 0 132.5u 0 132.502u {vddl} 132.6u {vddl} 132.602u 0)
Rstart starts start 200
* One clock burst of 150 cycles a read
Vclk0 clk0 0 PULSE(0 {vddl} 0.2u 2n 2n 23n 50n 150)
Vclk1 clk1 clk0 PULSE(0 {vddl} 12.2u 2n 2n 23n 50n 150)
Vclk2 clk2 clk1 PULSE(0 {vddl} 24.2u 2n 2n 23n 50n 150)
Vclk3 clk3 clk2 PULSE(0 {vddl} 36.2u 2n 2n 23n 50n 150)
Vclk4 clk4 clk3 PULSE(0 {vddl} 48.2u 2n 2n 23n 50n 150)
Vclk5 clk5 clk4 PULSE(0 {vddl} 60.2u 2n 2n 23n 50n 150)
Vclk6 clk6 clk5 PULSE(0 {vddl} 72.2u 2n 2n 23n 50n 150)
Vclk7 clk7 clk6 PULSE(0 {vddl} 84.2u 2n 2n 23n 50n 150)
Vclk8 clk8 clk7 PULSE(0 {vddl} 96.2u 2n 2n 23n 50n 150)
Vclk9 clk9 clk8 PULSE(0 {vddl} 108.2u 2n 2n 23n 50n 150)
Vclk10 clk10 clk9 PULSE(0 {vddl} 120.2u 2n 2n 23n 50n 150)
Vclk11 clks clk10 PULSE(0 {vddl} 132.2u 2n 2n 23n 50n 150)
Rclk clks clk 200
Rrow0 0 row0 200
Rrow1 0 row1 200

* ---- light: level k in the k-th exposure ---------------------------------------
Vlight0 light0 0 PWL(0 0
+ 19.8u 0 19.81u 1 23.8u 1 23.81u 0
+ 31.8u 0 31.81u 2 35.8u 2 35.81u 0
+ 43.8u 0 43.81u 3 47.8u 3 47.81u 0
+ 55.8u 0 55.81u 4 59.8u 4 59.81u 0
+ 67.8u 0 67.81u 5 71.8u 5 71.81u 0
+ 79.8u 0 79.81u 6 83.8u 6 83.81u 0
+ 91.8u 0 91.81u 7 95.8u 7 95.81u 0
+ 103.8u 0 103.81u 8 107.8u 8 107.81u 0
+ 115.8u 0 115.81u 9 119.8u 9 119.81u 0
+ 127.8u 0 127.81u 10 131.8u 10 131.81u 0)
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

* Charge of one exposure step in electrons, as a node voltage
Bstep nstep 0 V = {iphoto * texpose / 1.602e-19}
Rstep nstep 0 1meg

* ---- R4, R5: column sweep of one pixel, the other three dark ------------------
* A second column with static levels (awake, row 0 selected, the other rows
* integrating) sees its pixel node ramp from -0.3 to 1.8 V over 20 us, slow
* enough for the 3 uA load to follow on the line's 1.5 pF
Xdcbias vdd 0 vbp vbn vecl vclamp vdd 0 bias
Xdchold vhold vclip vdd 0 holdref
Xdcload cold vbp vecl 0 vdd 0 vdd 0 colload
Vsweep pixs 0 PWL(0 -0.3 1u -0.3 21u 1.8)
Vdark pixd 0 0.12
Xdc0 pixs cold 0 0 vdd 0    0 vhold vclip 0 pixel
Vw1 cold col1 0
Vw2 cold col2 0
Vw3 cold col3 0
Xdc1 pixd col1 0 0 vdd vdd 0 vhold vclip 0 pixel
Xdc2 pixd col2 0 0 vdd vdd 0 vhold vclip 0 pixel
Xdc3 pixd col3 0 0 vdd vdd 0 vhold vclip 0 pixel

.control
save v(vout) v(valid) v(nstep) v(pixs) v(cold) v(vhold) i(vw1) i(vw2) i(vw3)
tran 5n 140u 0 50n uic

* ---- R4, R5: least dCOL/dPIX over the window, current into deselected wells --
* The sweep's own slope is a constant 2.1 V in 20 us; dividing by deriv(v(pixs))
* would fail where the sweep is flat
let slope = deriv(v(cold)) / (2.1 / 20u)
let wells = abs(i(vw1)) + abs(i(vw2)) + abs(i(vw3))
meas tran vhl find v(vhold) at = 20u
let lo = vhl - 0.015
meas tran tlo when v(pixs) = $&lo rise = 1
meas tran thi when v(pixs) = 1.5 rise = 1
meas tran least_slope min slope from = $&tlo to = $&thi
meas tran wells_peak max wells from = 1u to = 21u
let wells_na = wells_peak * 1e9
print least_slope wells_na

* ---- stepped reads -----------------------------------------------------------
meas tran nstep find v(nstep) at = 1u
meas tran tv1 when v(valid) = 0.6 rise = 2
let ts1 = tv1 + 400n
meas tran read0 find v(vout) at = $&ts1
meas tran tv2 when v(valid) = 0.6 rise = 3
let ts2 = tv2 + 400n
meas tran read1 find v(vout) at = $&ts2
meas tran tv3 when v(valid) = 0.6 rise = 4
let ts3 = tv3 + 400n
meas tran read2 find v(vout) at = $&ts3
meas tran tv4 when v(valid) = 0.6 rise = 5
let ts4 = tv4 + 400n
meas tran read3 find v(vout) at = $&ts4
meas tran tv5 when v(valid) = 0.6 rise = 6
let ts5 = tv5 + 400n
meas tran read4 find v(vout) at = $&ts5
meas tran tv6 when v(valid) = 0.6 rise = 7
let ts6 = tv6 + 400n
meas tran read5 find v(vout) at = $&ts6
meas tran tv7 when v(valid) = 0.6 rise = 8
let ts7 = tv7 + 400n
meas tran read6 find v(vout) at = $&ts7
meas tran tv8 when v(valid) = 0.6 rise = 9
let ts8 = tv8 + 400n
meas tran read7 find v(vout) at = $&ts8
meas tran tv9 when v(valid) = 0.6 rise = 10
let ts9 = tv9 + 400n
meas tran read8 find v(vout) at = $&ts9
meas tran tv10 when v(valid) = 0.6 rise = 11
let ts10 = tv10 + 400n
meas tran read9 find v(vout) at = $&ts10
meas tran tv11 when v(valid) = 0.6 rise = 12
let ts11 = tv11 + 400n
meas tran read10 find v(vout) at = $&ts11
print nstep
.endc
.end
