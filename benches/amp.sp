* aegcsa_amp open-loop gain, channel loads, 7 uA bias

.param vcm=0.95

* supplies and bias, 7 uA as the bias block delivers
vdd VDD 0 {vdd}
ib VDD IB 7u

* amplifier and its loads in the channel
xdut VDD 0 IB INP INN OUT 0 aegcsa_amp
cload OUT 0 2p
cfeedback OUT INN 0.92p
cinput INN 0 2p

* dc feedback through a huge inductor, inn held at ac ground
lbias OUT INN 1g
cground INN 0 1

* input at vcm with the ac drive
vinp INP 0 dc {vcm} ac 1

.control
save v(out)
ac dec 40 1 1g
let gain_db = vdb(out)
let phase_deg = 180 / pi * cph(v(out))
meas ac a0_db find gain_db at=10
meas ac ugf_hz when gain_db=0 cross=last
meas ac phase_ugf find phase_deg when gain_db=0 cross=last
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
print ugf_mhz a0_db pm_deg
.endc

.end
