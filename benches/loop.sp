* aegcsa loop gains, csa and buffer, bootstrap on and off, csa in both gain ranges

* The channel is assembled here from its blocks, as in spice/aegcsa_channel.spice,
* because each loop is broken inside it: the csa at the amplifier output, the
* buffer at its output ahead of the far electrode and its own sense input.

.param run=0 enable=1 csa=1 lo=0 qamp=30u

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel blocks
xbias VDD 0 IREF IBAMP IBBUF VCM VRF 0 0 aegcsa_bias
xamp VDD 0 IBAMP VCM IN AMPOUT GAIN_LO aegcsa_amp
xfeedback VDD 0 IN OUT VRF GAIN_LO aegcsa_feedback
xbuffer VDD 0 IBBUF IN VCM BUFOUT FAR EN aegcsa_buffer
xinject VDD 0 0 0 0 0 IN aegcsa_inject
vbufen ENP 0 {vdd*enable}
renable ENP EN 1k
vgain GAINP 0 {vdd*lo}
rgain GAINP GAIN_LO 1k
cload OUT 0 2p

* loop breaks, voltage and current injection
vcsa AMPOUT OUT dc 0 ac {(1-run)*csa}
icsa 0 OUT dc 0 ac {run*csa}
vbuf BUFOUT FAR dc 0 ac {(1-run)*(1-csa)}
ibuf 0 FAR dc 0 ac {run*(1-csa)}

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p
idet F IN pulse(0 {qamp} 20n 0.1n 0.1n 1.9n 1)

* test current straight into IN, so that F is not driven
itest 0 IN dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* csa loop, bootstrap on
alterparam csa = 1
alterparam enable = 1
alterparam run = 0
reset
ac dec 20 1k 3g
let driver = v(ampout)
let load = v(out)
wrdata loop_csa_on_voltage.txt driver load
alterparam run = 1
reset
ac dec 20 1k 3g
let through = i(vcsa)
wrdata loop_csa_on_current.txt through

* csa loop, bootstrap off
alterparam enable = 0
alterparam run = 0
reset
ac dec 20 1k 3g
let driver = v(ampout)
let load = v(out)
wrdata loop_csa_off_voltage.txt driver load
alterparam run = 1
reset
ac dec 20 1k 3g
let through = i(vcsa)
wrdata loop_csa_off_current.txt through

* csa loop in the quarter range, bootstrap on and off
alterparam lo = 1
alterparam enable = 1
alterparam run = 0
reset
ac dec 20 1k 3g
let driver = v(ampout)
let load = v(out)
wrdata loop_csa_on_lo_voltage.txt driver load
alterparam run = 1
reset
ac dec 20 1k 3g
let through = i(vcsa)
wrdata loop_csa_on_lo_current.txt through
alterparam enable = 0
alterparam run = 0
reset
ac dec 20 1k 3g
let driver = v(ampout)
let load = v(out)
wrdata loop_csa_off_lo_voltage.txt driver load
alterparam run = 1
reset
ac dec 20 1k 3g
let through = i(vcsa)
wrdata loop_csa_off_lo_current.txt through
alterparam lo = 0

* buffer loop, enabled
alterparam csa = 0
alterparam enable = 1
alterparam run = 0
reset
ac dec 20 1k 3g
let driver = v(bufout)
let load = v(far)
wrdata loop_buffer_on_voltage.txt driver load
alterparam run = 1
reset
ac dec 20 1k 3g
let through = i(vbuf)
wrdata loop_buffer_on_current.txt through

* buffer loop, disabled
alterparam enable = 0
alterparam run = 0
reset
ac dec 20 1k 3g
let driver = v(bufout)
let load = v(far)
wrdata loop_buffer_off_voltage.txt driver load
alterparam run = 1
reset
ac dec 20 1k 3g
let through = i(vbuf)
wrdata loop_buffer_off_current.txt through

* bootstrap gain with the loops closed
alterparam csa = 1
alterparam enable = 1
alterparam run = 0
reset
alter itest acmag = 1
ac dec 20 1k 3g
wrdata loop_bootstrap.txt v(far) v(in)

* small-signal step, 0.06 pC
save v(out)
tran 0.05n 400n
wrdata loop_overshoot.txt v(out)
.endc

.end
