* aegcsa rise with board stray capacitance at FAR, 0.6 pC, bootstrap on

.include spice/aegcsa_channel.spice

.param cstray=1f

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k
cload OUT 0 2p
cboard FAR 0 {cstray}

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 300u 20n 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)

foreach stray 1f 2p 5p 10p 20p
  alterparam cstray = $stray
  reset
  tran 0.05n 300n
  set file = "far_stray_{$stray}.txt"
  wrdata $file v(out)
  meas tran lowest min v(out)
  print lowest
end
.endc

.end
