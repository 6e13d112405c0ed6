* aegcsa shaper tail, SHAPED 10 to 30 us after a 0.06 pC charge

.include spice/aegcsa_channel.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, bootstrap on, default range, no load on OUT but the shaper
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
