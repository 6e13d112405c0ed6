* aegcsa idle supply power, buffer enabled, in both gain ranges

.include spice/aegcsa_channel.spice

.param lo=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, idle, logic inputs low through the pad resistance
xdut VDD 0 IREF IN OUT FAR EN INJ0 INJ1 INJ2 INJ3 GAIN_LO VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k
vinj INJP 0 0
rinj0 INJP INJ0 1k
rinj1 INJP INJ1 1k
rinj2 INJP INJ2 1k
rinj3 INJP INJ3 1k
vgain GAINP 0 {vdd*lo}
rgain GAINP GAIN_LO 1k
cload OUT 0 2p

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p

.control
set wr_singlescale
set wr_vecnames

* idle current from a transient, not from the operating point
save i(vdd) v(vdd)
tran 10n 20u
wrdata power.txt v(vdd) i(vdd)

* the quarter range adds the second output sink
alterparam lo = 1
reset
tran 10n 20u
wrdata power_lo.txt v(vdd) i(vdd)
.endc

.end
