luxsweep: one pixel from 1 lux to 1e6 lux through the whole column
* ==============================================================================
* luxsweep.spice  read output against light, eclipse included
* ==============================================================================
.include ../readout.spice

.param vdd = 3.3 vddl = 1.2
.param qe = 0.3 lux0 = 1 lux1 = 0 lux2 = 0 lux3 = 0

* ---- flush read, then the light read -----------------------------------------
* The light stays on through the second read, so a pixel far beyond
* saturation keeps rising while its reset level is sampled
Vstart starts 0 PWL(0 0 0.50u 0 0.502u {vddl} 0.6u {vddl} 0.602u 0
+ 108.0u 0 108.002u {vddl} 108.1u {vddl} 108.102u 0)
Rstart starts start 200
Vclk0 clk0 0 PULSE(0 {vddl} 0.2u 2n 2n 23n 50n 150)
Vclk1 clks clk0 PULSE(0 {vddl} 107.7u 2n 2n 23n 50n 150)
Rclk clks clk 200
Rrow0 0 row0 200
Rrow1 0 row1 200

* Light level in lux as the voltage of Vlux, switched on after the flush read
Vlux lux 0 dc 1
Vwin window 0 PWL(0 0 8u 0 8.01u 1)
Blight light0 0 V = v(lux) * v(window)
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

.control
save v(vout) v(valid) v(pix0)
let levels = vector(7)
let outs = vector(7)
let index = 0
foreach level 1 10 100 1e3 1e4 1e5 1e6
  alter vlux dc = $level
  tran 5n 116u 0 50n uic
  meas tran tv when v(valid) = 0.6 rise = 2
  let ts = tv + 400n
  meas tran vo find v(vout) at = $&ts
  let outs[index] = vo
  let levels[index] = $level
  echo "lux = $level"
  print vo
  let index = index + 1
end

* ---- output falls with light and holds full scale beyond saturation ----------
let rises = 0
let k = 1
while k < 7
  if outs[k] > outs[k - 1] + 1m
    let rises = rises + 1
  end
  let k = k + 1
end
let swing_v = outs[0] - outs[6]
let hold_mv = (outs[6] - outs[5]) * 1e3
print rises swing_v hold_mv
.endc
.end
