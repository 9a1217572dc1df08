model_buffer: output range of the unity-gain buffer
* ==============================================================================
* model_buffer.spice  buffer output limits, awake
* ==============================================================================
.include ../ip/bias.spice
.include ../ip/ota.spice

.param vdd = 3.3
.csparam vdd = {vdd}

* ---- supplies and enable -----------------------------------------------------------
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0

* ---- buffer as the column wires it, input driven ---------------------------------
Vin y 0 1.6
Xbias en enb vbp vbn vecl vclamp vlift vdd 0 bias
Xota y vout vout vbn en enb vdd 0 ota
Cadc vout 0 2p

.control
set num_threads=1
* Inputs from rail to rail; the output's extremes are its limits
dc vin 0 $&vdd 0.01
let buf_low_v = vecmin(v(vout))
let buf_high_v = vecmax(v(vout))
print buf_low_v buf_high_v
.endc
.end
