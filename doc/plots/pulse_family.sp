* aegcsa pulse response for the datasheet, 0.06, 0.2 and 0.6 pC, bootstrap on and off, and the quarter range

.include spice/aegcsa_channel.spice

.param qamp=300u enable=1 lo=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 GAIN_LO VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd*enable}
renable ENP EN 1k
vgain GAINP 0 {vdd*lo}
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
save v(out)

* the bootstrap on, then off
foreach mode 1 0
  alterparam enable = $mode
  alterparam qamp = 30u
  reset
  tran 0.1n 400n
  set file = "pulse_0p06_{$mode}.txt"
  wrdata $file v(out)
  alterparam qamp = 100u
  reset
  tran 0.1n 400n
  set file = "pulse_0p2_{$mode}.txt"
  wrdata $file v(out)
  alterparam qamp = 300u
  reset
  tran 0.1n 400n
  set file = "pulse_0p6_{$mode}.txt"
  wrdata $file v(out)
  meas tran lowest min v(out)
  print lowest
end

* quarter range, bootstrap on, 0.24, 0.8 and 2.4 pC
alterparam enable = 1
alterparam lo = 1
alterparam qamp = 120u
reset
tran 0.1n 400n
wrdata pulse_lo_0p24.txt v(out)
alterparam qamp = 400u
reset
tran 0.1n 400n
wrdata pulse_lo_0p8.txt v(out)
alterparam qamp = 1.2m
reset
tran 0.1n 400n
wrdata pulse_lo_2p4.txt v(out)
.endc

.end
