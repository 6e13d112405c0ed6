* aegcsa feedback, extracted IN to OUT capacitance in both ranges against a 21.25 um kit MIM

.param vcm=0.9 vrf=0.48 lo=0

* drawn block, IN driven, OUT held, GAIN_LO static through the pad resistance
vdd VDD 0 {vdd}
vgate VRF 0 {vrf}
vin IN 0 dc {vcm} ac 1
vout OUT 0 dc {vcm}
vgain GAINP 0 {vdd*lo}
rgain GAINP GAIN_LO 1k
xdut VDD 0 IN OUT VRF GAIN_LO aegcsa_feedback

* first cut's cf, same drive
vref OUTREF 0 dc {vcm}
xref IN OUTREF sky130_fd_pr__cap_mim_m3_1 W=21.25 L=21.25 MF=1

.control
* default range, switch off
ac lin 1 10meg 10meg
let cf_pf = imag(i(vout)) / (2 * pi * real(frequency)) * 1e12
let cref_pf = imag(i(vref)) / (2 * pi * real(frequency)) * 1e12
let cf_ratio = cf_pf / cref_pf
print cf_pf cref_pf cf_ratio

* quarter range, switch on
alterparam lo = 1
reset
ac lin 1 10meg 10meg
let cf_lo_pf = imag(i(vout)) / (2 * pi * real(frequency)) * 1e12
let cap_ratio_lo = cf_lo_pf / ac1.cf_pf
print cf_lo_pf cap_ratio_lo
.endc

.end
