* aegcsa channel gain at 0.6 pC, buffer enabled

.include spice/aegcsa_channel.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, static logic through the pad resistance
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k
cload OUT 0 2p

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 300u 20n 0.1n 0.1n 1.9n 1)

.control
save v(out)
tran 0.05n 300n
meas tran out_base find v(out) at=19n
meas tran out_peak min v(out) from=20n to=300n
let gain_mv_fc = (out_base - out_peak) / 0.6
print gain_mv_fc
.endc

.end
