* aegcsa_buffer bootstrap gain with the detector on far, and its gm

.param vcm={0.535*vdd} hold=1e15

* supplies, bias and enable
* the bias block's buffer mirror delivers 6.7 to 7.3 uA in the channel, and its divider
* sets vcm to 0.535 of vdd
vdd VDD 0 {vdd}
ibias VDD IB 7u
vcm VCM 0 {vcm}
venable ENP 0 {vdd}
renable ENP EN 1k

* buffer in unity gain, fb on far as in the channel
xdut VDD 0 IB IN VCM FAR FAR EN aegcsa_buffer
vin IN 0 dc {vcm} ac 1

* detector and coupling capacitor, as in the channel bench
ccouple FAR F 100p
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}

* far held at vcm for the gm run only
rhold FAR HOLD {hold}
vhold HOLD VCM dc 0

.control
ac lin 1 10meg 10meg
let one_minus_ab_pct = 100 * mag(1 - v(far) / v(in))
print one_minus_ab_pct

* short-circuit output current over the input, at 100 kHz where ca and the detector carry little
alterparam hold = 1m
reset
ac lin 1 100k 100k
let gm_ms = 1000 * mag(i(vhold)) / mag(v(in))
print gm_ms
.endc

.end
