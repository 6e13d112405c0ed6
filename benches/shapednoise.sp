* aegcsa shaper noise, enc at SHAPED with the shaper as OUT's only load

.include spice/aegcsa_channel.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, bootstrap on, default range
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k

* shaper references from a bias block of its own, until the channel exports VCM, VRF and IBSH
xbiasshaper VDD 0 IREFSH IBAMPSH IBBUFSH VCM VRF aegcsa_bias
irefshaper VDD IREFSH 10u
vibampsh IBAMPSH 0 0.6
vibbufsh IBBUFSH 0 0.6
ibias VDD IBIAS 10u

* shaper, with the peak detector's gate load on SHAPED
xshaper VDD 0 IBIAS VCM VRF OUT SHAPED aegcsa_shaper
cshaped SHAPED 0 0.2p

* detector, ac source for .noise and a 0.06 pC pulse for the gain
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN dc 0 ac 1 pulse(0 30u 20n 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* output noise from 1 khz to 100 mhz, each device's part kept
* The header loads the kit's combined models, whose res_high_po makes thermal noise
* (doc/notes/poly-resistor-noise.md), so the total holds Rs, R2i, R2f and RO, and the
* breakdown names each of them.
noise v(shaped) idet dec 20 1k 100meg 1
setplot noise2
print onoise_total > shapednoise_total.txt
write shapednoise_parts.raw all

* gain in the same deck
save v(shaped)
tran 2n 3u
wrdata shapednoise_gain.txt v(shaped)
.endc

.end
