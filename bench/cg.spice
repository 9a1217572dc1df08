cg: conversion gain of one lit pixel through the whole column
* ==============================================================================
* cg.spice  single-pixel conversion gain and node capacitance
* ==============================================================================
.include readout.spice

.param vdd = 3.3 vddl = 1.2
* Only the read pixel is lit: its neighbours hold their level between the two
* samples of a sequential read, so they load the node as fixed capacitance
.param qe = 0.3 lux0 = 2000 lux1 = 0 lux2 = 0 lux3 = 0
.param dark0 = 0.8f
* Reads start at tr, once the hold and clip references have settled from
* power-up. The first read after power-up releases its node about 4 mV lower
* at ss_cold than the read after it, which moved this bench's gain by 3%, so
* it only primes the node and both exposures start from later releases.
.param tr = 20u
.param t0 = {tr + 8.5u}
.csparam t0 = {t0}
.param t1on = {t0 + 8u} t1off = {t0 + 13u} t2on = {t0 + 21.5u} t2off = {t0 + 31.5u}
.param perlux = {1.602e-19 * 4.09e15 * 400e-12}
.param iphoto = {lux0 * qe * perlux}

* ---- start, row and light ----------------------------------------------------
Vstart starts 0 PWL(0 0 {tr + 0.50u} 0 {tr + 0.502u} {vddl} {tr + 0.6u} {vddl} {tr + 0.602u} 0
+ {t0 + 0.50u} 0 {t0 + 0.502u} {vddl} {t0 + 0.6u} {vddl} {t0 + 0.602u} 0
+ {t0 + 14.0u} 0 {t0 + 14.002u} {vddl} {t0 + 14.1u} {vddl} {t0 + 14.102u} 0
+ {t0 + 32.5u} 0 {t0 + 32.502u} {vddl} {t0 + 32.6u} {vddl} {t0 + 32.602u} 0)
Rstart starts start 200
* One clock burst of 160 cycles a read
Vclkp clkp 0 PULSE(0 {vddl} {tr + 0.2u} 2n 2n 23n 50n 160)
Vclk0 clk0 clkp PULSE(0 {vddl} {t0 + 0.2u} 2n 2n 23n 50n 160)
Vclk1 clk1 clk0 PULSE(0 {vddl} {t0 + 13.7u} 2n 2n 23n 50n 160)
Vclk2 clks clk1 PULSE(0 {vddl} {t0 + 32.2u} 2n 2n 23n 50n 160)
Rclk clks clk 200
Rrow0 0 row0 200
Rrow1 0 row1 200

Vlight0 light0 0 PWL(0 0 {t1on} 0 {t1on + 10n} 1 {t1off} 1 {t1off + 10n} 0
+ {t2on} 0 {t2on + 10n} 1 {t2off} 1 {t2off + 10n} 0)
Rlight1 light1 0 1
Rlight2 light2 0 1
Rlight3 light3 0 1

* Charge of each exposure in electrons, as node voltages for the control block
Bn1 n1 0 V = {iphoto * (t1off - t1on) / 1.602e-19}
Bn2 n2 0 V = {iphoto * (t2off - t2on) / 1.602e-19}
Bip ip 0 V = {iphoto}
Rq1 n1 0 1meg
Rq2 n2 0 1meg
Rqi ip 0 1meg

.control
save v(vout) v(valid) v(pix0) v(n1) v(n2) v(ip)
tran 5n 68.5u 0 50n uic

* ---- VOUT late in the Output phase of each read ------------------------------
meas tran tv2 when v(valid) = 0.6 rise = 3
meas tran tv3 when v(valid) = 0.6 rise = 4
let ts2 = tv2 + 400n
let ts3 = tv3 + 400n
meas tran vout1 find v(vout) at = $&ts2
meas tran vout2 find v(vout) at = $&ts3
meas tran n1 find v(n1) at = 1u
meas tran n2 find v(n2) at = 1u
let uv_per_e = (vout1 - vout2) / (n2 - n1) * 1e6

* ---- node capacitance from the node's slope under light ----------------------
let tpa = t0 + 22u
let tpb = t0 + 31u
meas tran pa find v(pix0) at = $&tpa
meas tran pb find v(pix0) at = $&tpb
meas tran iph find v(ip) at = 1u
let node_ff = iph * 9u / (pb - pa) * 1e15
let node_uv_per_e = 1.602e-19 / (node_ff * 1e-15) * 1e6
let chain_gain = uv_per_e / node_uv_per_e
print uv_per_e node_ff node_uv_per_e chain_gain vout1 vout2
.endc
.end
