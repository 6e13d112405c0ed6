* aegcsa start-up from a supply ramp

.include spice/aegcsa_channel.spice

* 10 us supply ramp, then the reference current over 10 us; the run
* outlasts the 10 ms start-up limit
vdd VDD 0 pwl(0 0 10u {vdd})
iref VDD IREF pwl(0 0 10u 0 20u 10u)

* channel
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
renable VDD EN 1k
cload OUT 0 2p

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 pwl(0 0 10u {vdd/2})
ccouple F FAR 100p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(far)
tran 100n 10.5m
wrdata startup.txt v(out) v(in) v(far)
.endc

.end
