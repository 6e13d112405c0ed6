* aegcsa noise, enc estimate with the buffer enabled, in both gain ranges

.include spice/aegcsa_channel.spice

.param lo=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 GAIN_LO VCM VRF 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k
vgain GAINP 0 {vdd*lo}
rgain GAINP GAIN_LO 1k
cload OUT 0 2p

* detector, ac source for .noise and a 0.06 pC pulse for the gain
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN dc 0 ac 1 pulse(0 30u 20n 0.1n 0.1n 1.9n 1)

.control
set wr_singlescale
set wr_vecnames

* output noise from 10 kHz to 100 MHz
noise v(out) idet dec 20 10k 100meg
setplot noise2
print onoise_total > noise_total.txt

* gain in the same deck
save v(out)
tran 0.05n 300n
wrdata noise_gain.txt v(out)

* the same in the quarter range
alterparam lo = 1
reset
noise v(out) idet dec 20 10k 100meg
setplot noise4
print onoise_total > noise_total_lo.txt
save v(out)
tran 0.05n 300n
wrdata noise_gain_lo.txt v(out)
.endc

.end
