* aegcsa shaper, OUT and SHAPED with the shaper as OUT's only load, both gain ranges

.include spice/aegcsa_frontend.spice

.param qamp=30u qpair=0 lo=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* frontend, static logic through the pad resistance, OUT loaded by the shaper alone
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 GAIN_LO SHAPED PEAK PDRST aegcsa_frontend
vbufen ENP 0 {vdd}
renable ENP EN 1k
vgain GAINP 0 {vdd*lo}
rgain GAINP GAIN_LO 1k

* peak detector armed, PEAK loaded as by an adc
rpdrst PDRST 0 1k
cpeak PEAK 0 2p

* detector, one charge at 20 ns and, for the pair, a second one 10 us later
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 {qamp} 20n 0.1n 0.1n 1.9n 1)
ipair F IN pulse(0 {qpair} 10.02u 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(shaped)

* the step is capped at 2 ns; the detector pulse's edges are breakpoints, so OUT's edge is still resolved

* 0.06, 0.2 and 0.6 pC, the first and last long enough for the tail
alterparam qamp = 30u
reset
tran 2n 30.1u
wrdata shaped_0p06.txt v(out) v(shaped)
alterparam qamp = 100u
reset
tran 2n 3u
wrdata shaped_0p2.txt v(out) v(shaped)
alterparam qamp = 300u
reset
tran 2n 30.1u
wrdata shaped_0p6.txt v(out) v(shaped)

* two 0.06 pC pulses 10 us apart
alterparam qamp = 30u
alterparam qpair = 30u
reset
tran 2n 13u
wrdata shaped_pair.txt v(out) v(shaped)

* quarter range, 0.24 and 2.4 pC
alterparam qpair = 0
alterparam lo = 1
alterparam qamp = 120u
reset
tran 2n 30.1u
wrdata shaped_lo_0p24.txt v(out) v(shaped)
alterparam qamp = 1.2m
reset
tran 2n 30.1u
wrdata shaped_lo_2p4.txt v(out) v(shaped)
.endc

.end
