* aegcsa shaper loop gains, A1 and A2 each in its own loop with the shaper's real loads

* The shaper is one leaf, so benches/shaperloop.py opens one amplifier's loop in a copy of
* its subcircuit (aegcsa_shaper_open): the amplifier's output stage drives DRIVER and the
* rest of the net is LOAD. The script runs this deck once for A1 and once for A2.

.param run=0

* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* channel, bootstrap on, default range, OUT loaded by the shaper only
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF IBSH IBPK aegcsa_channel
vbufen ENP 0 {vdd}
renable ENP EN 1k

* shaper with one loop open, the peak detector armed on SHAPED
xshaper VDD 0 IBSH VCM VRF OUT SHAPED DRIVER LOAD aegcsa_shaper_open
xpeak VDD 0 IBPK SHAPED 0 PEAK aegcsa_peak
cpeak PEAK 0 2p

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
