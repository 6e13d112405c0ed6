* aegcsa shaper tail, SHAPED 10 to 30 us after a 0.06 pC charge

.include spice/aegcsa_frontend.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* frontend, bootstrap on, default range, OUT loaded by the shaper alone
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 SHAPED PEAK PDRST aegcsa_frontend
vbufen ENP 0 {vdd}
renable ENP EN 1k

* peak detector armed, PEAK loaded as by an adc
rpdrst PDRST 0 1k
cpeak PEAK 0 2p

* detector, 0.06 pC at 20 ns
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 30u 20n 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(shaped)
tran 2n 30.1u
wrdata tail.txt v(shaped)
.endc

.end
