* aegcsa_amp alone, open-loop gain with its channel loads and input capacitance

vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrf VRF 0 {vrf}
vbias BIAS 0 {vdd}

* open loop, cf and 2 pf on out, dc loop through a huge inductor
ib BIAS IB {iamp}
xdut VDD 0 IB INP INN OUT 0 aegcsa_amp
xcf VDD 0 INN OUT VRF 0 aegcsa_feedback
cload OUT 0 2p
lloop OUT INN 1g
cground INN 0 1
vinp INP 0 dc {vcm} ac 1

* input capacitance with out held at ac ground, on its own supply
vddc VDDC 0 {vdd}
ibc BIAS IBC {iamp}
xcap VDDC 0 IBC VCM INC OUTC 0 aegcsa_amp
lcap OUTC INC 1g
cheld OUTC 0 1
ccouple INC DRIVE 1
vdrive DRIVE 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vdrive) i(vdd)
op
let isupply = -i(vdd)
print isupply > amp_supply.txt
ac dec 20 1k 2g
let gain = v(out)
let current = -i(vdrive)
wrdata amp_gain.txt gain
wrdata amp_input.txt current
.endc

.end
