* aegcsa bootstrap enable and disable, with a 0.6 pC pulse after each change

.include spice/aegcsa_channel.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* buf_en falls at 5 us and rises at 410 us, 5 ns edges through the pad resistance
vbufen ENP 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 410u 0 410.005u {vdd})
renable ENP EN 1k

* channel
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
cload OUT 0 2p

* detector, 0.6 pC at 110 us (disabled) and 515 us (enabled)
* each pulse comes 105 us after its change, past the 100 us settling limit, and
* rf returns a full-scale step at its current limit, so the enable waits 300 us
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pwl(0 0 110u 0 110.0001u 300u 110.002u 300u 110.0021u 0 515u 0 515.0001u 300u 515.002u 300u 515.0021u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(far)
tran 10n 520u
wrdata toggle.txt v(out) v(in) v(far)
.endc

.end
