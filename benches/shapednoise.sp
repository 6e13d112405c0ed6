* aegcsa shaper noise, enc at SHAPED with the shaper as OUT's only load

.include spice/aegcsa_frontend.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* frontend, bootstrap on, default range
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 SHAPED PEAK PDRST aegcsa_frontend
vbufen ENP 0 {vdd}
renable ENP EN 1k

* peak detector armed, PEAK loaded as by an adc
rpdrst PDRST 0 1k
cpeak PEAK 0 2p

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
