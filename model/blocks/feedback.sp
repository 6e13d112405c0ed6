* aegcsa_feedback alone, cf, small-signal rf and the current of its return

vdd VDD 0 {vdd}
vrf VRF 0 {vrf}
vgain GAIN_LO 0 {vdd*gain_lo}
vin IN 0 dc {vcm} ac 1
vout OUT HELD dc 0
vheld HELD 0 dc {vcm}
xdut VDD 0 IN OUT VRF GAIN_LO aegcsa_feedback

.control
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)
dc vout -0.75 0.35 5m
let current = -i(vout)
wrdata feedback_dc.txt current
ac lin 3 10 10meg
let across = i(vout)
let near = -i(vin)
wrdata feedback_ac.txt across near
.endc

.end
