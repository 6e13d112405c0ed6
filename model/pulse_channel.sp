* aegcsa channel on transistors, one charge pulse from the detector

.csparam stop={stop}

vdd VDD 0 {vdd}
iref VDD IREF 10u
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 GAIN_LO VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd*enable}
renable ENP EN 1k
vgainlo GAIN_LOP 0 {vdd*gain_lo}
rgainlo GAIN_LOP GAIN_LO 1k
cload OUT 0 2p

* detector, the charge as a 2 ns pulse
cdetector F IN {cdet}
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 {charge/2n} 20n 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.05n $&stop
wrdata pulse_channel.txt v(out)
.endc

.end
