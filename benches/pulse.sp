* aegcsa pulse response, 0.06 to 0.6 pC, buffer enabled and disabled

.include spice/aegcsa_channel.spice

.param qamp=300u enable=1

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, static logic through the pad resistance
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd*enable}
renable ENP EN 1k
cload OUT 0 2p

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 {qamp} 20n 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)

* 0.06, 0.2 and 0.6 pC as 2 ns pulses, one run each
alterparam qamp = 30u
reset
tran 0.05n 300n
wrdata pulse_0p06.txt v(out)
alterparam qamp = 100u
reset
tran 0.05n 300n
wrdata pulse_0p2.txt v(out)
alterparam qamp = 300u
reset
tran 0.05n 300n
wrdata pulse_0p6.txt v(out)

* same 0.6 pC with the bootstrap off
alterparam enable = 0
reset
tran 0.05n 600n
wrdata pulse_off.txt v(out)
.endc

.end
