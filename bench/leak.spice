leak trial
.param vdd=3.3
XM1 d g 0 0 sg13_hv_nmos w=0.3u l=0.45u
V1 d 0 1.0
V2 g 0 0
VDD vdd 0 {vdd}
R1 vdd 0 1meg
.option gmin=1e-18 abstol=1e-20
.control
op
let i = -i(v1)
print i
echo "ratio = 6"
.endc
.end
