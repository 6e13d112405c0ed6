* aegcsa quarter gain range, 0.24 to 2.4 pC, and the settle after each change of GAIN_LO

.include spice/aegcsa_channel.spice

.param qamp=120u lo=1 toggle=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, static logic through the pad resistance
* with toggle set, GAIN_LO leaves its level at 5 us and comes back at 125 us, 5 ns edges
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 GAIN_LO VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k
vgain GAINP 0 pwl(0 {vdd*lo} 5u {vdd*lo} 5.005u {vdd*abs(lo-toggle)} 125u {vdd*abs(lo-toggle)} 125.005u {vdd*lo})
rgain GAINP GAIN_LO 1k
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
save v(out) v(in)

* 0.24, 0.8 and 2.4 pC as 2 ns pulses in the quarter range
alterparam qamp = 120u
reset
tran 0.05n 400n
wrdata range_0p24.txt v(out)
alterparam qamp = 400u
reset
tran 0.05n 400n
wrdata range_0p8.txt v(out)
alterparam qamp = 1.2m
reset
tran 0.05n 400n
wrdata range_2p4.txt v(out)

* 0.6 pC in each range
alterparam qamp = 300u
reset
tran 0.05n 400n
wrdata range_0p6_lo.txt v(out)
alterparam lo = 0
reset
tran 0.05n 400n
wrdata range_0p6_default.txt v(out)

* GAIN_LO rises at 5 us and falls at 125 us, no charge
alterparam qamp = 0
alterparam toggle = 1
reset
tran 10n 245u
wrdata range_toggle.txt v(out) v(in)
.endc

.end
