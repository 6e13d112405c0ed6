* aegcsa return of OUT through rf after 0.06 and 0.6 pC, and rf's dc current limit

.include spice/aegcsa_channel.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, bootstrap on
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k
cload OUT 0 2p

* detector, 0.06 pC at 10 us and 0.6 pC at 110 us, and a dc leakage for the sweep
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pwl(0 0 10u 0 10.0001u 30u 10.002u 30u 10.0021u 0 110u 0 110.0001u 300u 110.002u 300u 110.0021u 0)
ileak F IN dc 0

.control
set wr_singlescale
set wr_vecnames
save v(out) v(in)

* a 0.6 pC step returns at rf's current limit, so the window is long
tran 20n 0.61m
wrdata rfreturn.txt v(out) v(in)

* dc detector current that rf carries
dc ileak 0 20n 0.05n
wrdata rfleak.txt v(out) v(in)
.endc

.end
