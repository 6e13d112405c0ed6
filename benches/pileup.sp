* aegcsa pile-up, a second 0.6 pC pulse 30 us and 50 us after the first

.include spice/aegcsa_channel.spice

.param gap=30u

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, bootstrap on
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k
cload OUT 0 2p

* detector, 0.6 pC as 300 uA for 2 ns at 10 us and again one gap later
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
ifirst F IN pulse(0 300u 10u 0.1n 0.1n 1.9n 1)
isecond F IN pulse(0 300u {10u + gap} 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)

* the step is held at 1 ns over the whole run, so that both peaks are read alike
tran 1n 40.5u 0 1n
wrdata pileup_30us.txt v(out)
alterparam gap = 50u
reset
tran 1n 60.5u 0 1n
wrdata pileup_50us.txt v(out)
.endc

.end
