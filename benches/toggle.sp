* aegcsa bootstrap enable and disable, with a 0.6 pC pulse after each change

.include spice/aegcsa_channel.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* buf_en falls at 5 us and rises at 200 us, 5 ns edges through the pad resistance
vbufen ENP 0 pwl(0 {vdd} 5u {vdd} 5.005u 0 200u 0 200.005u {vdd})
renable ENP EN 1k

* channel
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 aegcsa_channel
cload OUT 0 2p

* detector, 0.6 pC at 25 us (disabled) and 220 us (enabled)
* rf returns a full-scale step at its current limit, so the enable waits 175 us
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pwl(0 0 25u 0 25.0001u 300u 25.002u 300u 25.0021u 0 220u 0 220.0001u 300u 220.002u 300u 220.0021u 0)

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(far)
tran 10n 240u
wrdata toggle.txt v(out) v(in) v(far)
.endc

.end
