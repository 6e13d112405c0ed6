* aegcsa frontend idle supply power, buffer enabled, detector armed

.include spice/aegcsa_frontend.spice

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* frontend, idle, logic inputs low through the pad resistance
xdut VDD 0 IREF IN OUT FAR EN INJ0 INJ1 INJ2 INJ3 0 SHAPED PEAK PDRST aegcsa_frontend
renable VDD EN 1k
vinj INJP 0 0
rinj0 INJP INJ0 1k
rinj1 INJP INJ1 1k
rinj2 INJP INJ2 1k
rinj3 INJP INJ3 1k
rpdrst INJP PDRST 1k
cpeak PEAK 0 2p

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
.endc

.end
