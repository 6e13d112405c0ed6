* aegcsa output noise spectrum for the datasheet, bootstrap on and off

.include spice/aegcsa_channel.spice

.param enable=1

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd*enable}
renable ENP EN 1k
cload OUT 0 2p

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

foreach mode 1 0
  alterparam enable = $mode
  reset
  noise v(out) idet dec 20 10k 100meg
  setplot noise1
  set file = "noise_spectrum_{$mode}.txt"
  wrdata $file onoise_spectrum
  setplot noise2
  print onoise_total
  destroy all
end
.endc

.end
