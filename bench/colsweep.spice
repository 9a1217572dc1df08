colsweep: column line against the read pixel's node, the other three dark
* ==============================================================================
* colsweep.spice  column follow and deselected wells, DC sweep
* ==============================================================================
.include ../ip/pixel.spice
.include ../ip/bias.spice
.include ../ip/holdref.spice
.include ../ip/colload.spice

.param vdd = 3.3

* ---- supply, references and load -------------------------------------------
* Awake, row 0 selected, the other rows integrating
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbn vecl vclamp vlift vdd 0 bias
Xhold vhold vclip vdd 0 holdref
Xload col vbp vecl vclamp 0 vdd 0 vdd 0 colload

* ---- read pixel swept, three dark pixels on the line ------------------------
* The deselected pixels' wells reach COL through their own sources, so each
* well current is measured apart
Vsweep pixs 0 0.3
Vdark pixd 0 0.3
Xpix0 pixs col 0 0 vdd 0 0 vhold vclip 0 pixel
Vw1 col col1 0
Vw2 col col2 0
Vw3 col col3 0
Xpix1 pixd col1 0 0 vdd vdd 0 vhold vclip 0 pixel
Xpix2 pixd col2 0 0 vdd vdd 0 vhold vclip 0 pixel
Xpix3 pixd col3 0 0 vdd vdd 0 vhold vclip 0 pixel

* ---- starting levels of the hold reference ----------------------------------
.nodeset v(xhold.bias_p)={vdd - 0.53} v(xhold.bias_n)=0.39 v(xhold.delta)=0.062
+ v(xhold.split_gate)=0.67 v(xhold.start)=0 v(xhold.hold_gate)=0.59 v(xhold.hold_split)=0.17
+ v(xhold.amp_tail)={vdd - 0.85} v(xhold.amp_mirror)=0.40 v(xhold.divider4)={vdd * 7 / 11}
+ v(xhold.clip_ref)={vdd * 7 / 11 - 0.92} v(xhold.shunt_gate)=0.43 v(xhold.sink_bias)=0.52
+ v(vhold)=0.18 v(vclip)={vdd * 7 / 11}

.control
set num_threads=1
op
let vh = v(vhold)
let vl = v(vlift)
set vhold = $&vh
set vlift = $&vl
dc vsweep -0.3 1.8 0.005
let vhold_v = $vhold
let vlift_v = $vlift

* ---- R5: least dCOL/dPIX over the window, from VHOLD - 15 mV to 1.5 V -------
let slope = deriv(v(col))
let lo = vhold_v - 0.015
meas dc least_slope min slope from = $&lo to = 1.5
meas dc col_top find v(col) at = 1.5

* ---- R4: current into the deselected wells ----------------------------------
let wells = abs(i(vw1)) + abs(i(vw2)) + abs(i(vw3))
meas dc wells_peak max wells from = -0.3 to = 1.8
let wells_pa = wells_peak * 1e12
print vhold_v vlift_v least_slope col_top wells_pa
.endc
.end
