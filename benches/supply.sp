* aegcsa supply rejection, idle channel with the detector on

.include spice/aegcsa_channel.spice

.param dstep=20m

* supply with a 20 mV step at 10 us, 10 ns edges, and the small-signal drive
vdd VDD 0 dc {vdd} ac 1 pwl(0 {vdd} 10u {vdd} 10.01u {vdd + dstep})
iref VDD IREF 10u

* channel, bootstrap on; the static pin follows the supply
xdut VDD 0 IREF IN OUT FAR EN 0 0 0 0 0 VCM VRF 0 0 aegcsa_channel
renable VDD EN 1k
cload OUT 0 2p

* detector, its bias from the bench
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p

.control
set wr_singlescale
set wr_vecnames

* gain from vdd to out and to vcm
ac dec 20 1k 10meg
let vcm = v(vcm)
wrdata supply_ac.txt v(out) vcm

* out's move within 30 us of the step
save v(out)
tran 10n 40u
wrdata supply_step.txt v(out)
.endc

.end
