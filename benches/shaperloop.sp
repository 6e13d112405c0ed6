* aegcsa shaper loop gains, A1 and A2 each in its own loop with the shaper's real loads

* The shaper is one leaf, so benches/shaperloop.py opens one amplifier's loop in a copy of
* its subcircuit (aegcsa_shaper_open): the amplifier's output stage drives DRIVER and the
* rest of the net is LOAD. The script runs this deck once for A1 and once for A2.

.param run=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, bootstrap on, default range, OUT loaded by the shaper only
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k

* shaper references from a bias block of its own, until the channel exports VCM, VRF and IBSH
xbiasshaper VDD 0 IREFSH IBAMPSH IBBUFSH VCM VRF aegcsa_bias
irefshaper VDD IREFSH 10u
vibampsh IBAMPSH 0 0.6
vibbufsh IBBUFSH 0 0.6
ibias VDD IBIAS 10u

* shaper with one loop open, and the peak detector's gate load on SHAPED
xshaper VDD 0 IBIAS VCM VRF OUT SHAPED DRIVER LOAD aegcsa_shaper_open
cshaped SHAPED 0 0.2p

* loop break, voltage and current injection
vbreak DRIVER LOAD dc 0 ac {1-run}
ibreak 0 LOAD dc 0 ac {run}

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p

.control
set wr_singlescale
set wr_vecnames
op
print v(driver) v(vcm) > shaperloop_op.txt
alterparam run = 0
reset
ac dec 20 100 1g
let driver = v(driver)
let load = v(load)
wrdata shaperloop_voltage.txt driver load
alterparam run = 1
reset
ac dec 20 100 1g
let through = i(vbreak)
wrdata shaperloop_current.txt through
.endc

.end
