luxsweep: one pixel from 1 lux to 1e6 lux through the whole column
* ==============================================================================
* luxsweep.spice  read output against light, eclipse included
* ==============================================================================
.include ../readout.spice

.param vdd = 3.3 vddl = 1.2
.param qe = 0.3 lux0 = 1 lux1 = 0 lux2 = 0 lux3 = 0
.param dark0 = 0.8f

* ---- a flush read, then one read a decade of light ---------------------------
* Reads every 110 us. Each level stays on through the read that follows it, so a
* pixel far beyond saturation keeps rising while its reset level is sampled.
Vstart starts 0 PWL(0 0 0.5u 0 0.502u {vddl} 0.6u {vddl} 0.602u 0
+ 110.5u 0 110.502u {vddl} 110.6u {vddl} 110.602u 0
+ 220.5u 0 220.502u {vddl} 220.6u {vddl} 220.602u 0
+ 330.5u 0 330.502u {vddl} 330.6u {vddl} 330.602u 0
+ 440.5u 0 440.502u {vddl} 440.6u {vddl} 440.602u 0
+ 550.5u 0 550.502u {vddl} 550.6u {vddl} 550.602u 0
+ 660.5u 0 660.502u {vddl} 660.6u {vddl} 660.602u 0
+ 770.5u 0 770.502u {vddl} 770.6u {vddl} 770.602u 0)
Rstart starts start 200
Vclk0 clk0 0 PULSE(0 {vddl} 0.2u 2n 2n 23n 50n 160)
Vclk1 clk1 clk0 PULSE(0 {vddl} 110.2u 2n 2n 23n 50n 160)
Vclk2 clk2 clk1 PULSE(0 {vddl} 220.2u 2n 2n 23n 50n 160)
Vclk3 clk3 clk2 PULSE(0 {vddl} 330.2u 2n 2n 23n 50n 160)
Vclk4 clk4 clk3 PULSE(0 {vddl} 440.2u 2n 2n 23n 50n 160)
Vclk5 clk5 clk4 PULSE(0 {vddl} 550.2u 2n 2n 23n 50n 160)
Vclk6 clk6 clk5 PULSE(0 {vddl} 660.2u 2n 2n 23n 50n 160)
Vclk7 clks clk6 PULSE(0 {vddl} 770.2u 2n 2n 23n 50n 160)
Rclk clks clk 200
Rrow0 0 row0 200
Rrow1 0 row1 200

* Light in lux as the voltage of light0 (the photoconductor's lux is 1)
Vlight0 light0 0 PWL(0 0 8u 0 8.01u 1 118u 1 118.01u 0
+ 118u 0 118.01u 10 228u 10 228.01u 0 228u 0 228.01u 100 338u 100 338.01u 0
+ 338u 0 338.01u 1e3 448u 1e3 448.01u 0 448u 0 448.01u 1e4 558u 1e4 558.01u 0
+ 558u 0 558.01u 1e5 668u 1e5 668.01u 0 668u 0 668.01u 1e6 778u 1e6 778.01u 0)
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

.control
save v(vout) v(valid)
tran 5n 778u 0 50n uic

* ---- output at 1, 10, 100, 1e3, 1e4, 1e5 and 1e6 lux -------------------------
meas tran tv1 when v(valid) = 0.6 rise = 2
let ts1 = tv1 + 400n
meas tran out1 find v(vout) at = $&ts1
meas tran tv2 when v(valid) = 0.6 rise = 3
let ts2 = tv2 + 400n
meas tran out2 find v(vout) at = $&ts2
meas tran tv3 when v(valid) = 0.6 rise = 4
let ts3 = tv3 + 400n
meas tran out3 find v(vout) at = $&ts3
meas tran tv4 when v(valid) = 0.6 rise = 5
let ts4 = tv4 + 400n
meas tran out4 find v(vout) at = $&ts4
meas tran tv5 when v(valid) = 0.6 rise = 6
let ts5 = tv5 + 400n
meas tran out5 find v(vout) at = $&ts5
meas tran tv6 when v(valid) = 0.6 rise = 7
let ts6 = tv6 + 400n
meas tran out6 find v(vout) at = $&ts6
meas tran tv7 when v(valid) = 0.6 rise = 8
let ts7 = tv7 + 400n
meas tran out7 find v(vout) at = $&ts7
print out1 out2 out3 out4 out5 out6 out7

* ---- output falls with light and holds full scale beyond saturation ----------
let outs = vector(7)
let outs[0] = out1
let outs[1] = out2
let outs[2] = out3
let outs[3] = out4
let outs[4] = out5
let outs[5] = out6
let outs[6] = out7
let rises = 0
let k = 1
while k < 7
  if outs[k] > outs[k - 1] + 1m
    let rises = rises + 1
  end
  let k = k + 1
end
let swing_v = out1 - out7
let hold_mv = (out7 - out6) * 1e3
print rises swing_v hold_mv
.endc
.end
