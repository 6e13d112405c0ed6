* aegcsa peak detector on the frontend, 0.06 to 0.6 pC and code 15

.include spice/aegcsa_frontend.spice

.param qamp=30u code=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* frontend, static logic and the detector's reset through the pad resistance
xdut VDD 0 IREF IN OUT FAR EN INJ0 INJ1 INJ2 INJ3 0 SHAPED PEAK PDRST aegcsa_frontend
renable VDD EN 1k
vpdrst PDRSTP 0 pwl(0 {vdd} 9u {vdd} 9.003u 0 34u 0 34.003u {vdd})
rpdrst PDRSTP PDRST 1k
cpeak PEAK 0 2p

* code 15 rises with the detector pulse and falls 10 us later
vinj INJP 0 pulse(0 {vdd*code} 10u 3n 3n 10u 1)
rinj0 INJP INJ0 1k
rinj1 INJP INJ1 1k
rinj2 INJP INJ2 1k
rinj3 INJP INJ3 1k

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 {qamp} 10u 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(shaped) v(peak)

* reset until 9 us, charge at 10 us, reset again at 34 us
alterparam qamp = 30u
reset
tran 5n 40u
wrdata peak_0p06.txt v(shaped) v(peak)
alterparam qamp = 100u
reset
tran 5n 40u
wrdata peak_0p2.txt v(shaped) v(peak)
alterparam qamp = 300u
reset
tran 5n 40u
wrdata peak_0p6.txt v(shaped) v(peak)
alterparam qamp = 0
alterparam code = 1
reset
tran 5n 40u
wrdata peak_code15.txt v(shaped) v(peak)
.endc

.end
