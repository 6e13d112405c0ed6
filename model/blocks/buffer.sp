* aegcsa_buffer alone, enabled, fb on far as in the channel

vdd VDD 0 {vdd}
vddo VDDO 0 {vdd}
vcm VCM 0 {vcm}
vbias BIAS 0 {vdd}
venable ENP 0 {vdd}

* transconductance and current limit, far held at vcm
ib BIAS IB {ibuf}
renable ENP EN 1k
xdut VDD 0 IB IN VCM FAR FAR EN aegcsa_buffer
vin IN VCM dc 0
vfar FAR VCM dc 0

* the other three on their own supply
* output conductance and capacitance at far, both inputs held at vcm
ibo BIAS IBO {ibuf}
reno ENP ENO 1k
xout VDDO 0 IBO VCM VCM FARO VCM ENO aegcsa_buffer
vfaro FARO VCM dc 0 ac 1

* input capacitance with far held, then with far following in
ibh BIAS IBH {ibuf}
renh ENP ENH 1k
xheld VDDO 0 IBH INH VCM FARH FARH ENH aegcsa_buffer
vinh INH VCM dc 0 ac 1
vfarh FARH VCM dc 0
ibf BIAS IBF {ibuf}
renf ENP ENF 1k
xfollow VDDO 0 IBF INF VCM FARF FARF ENF aegcsa_buffer
vinf INF VCM dc 0 ac 1
efar FARF VCM INF VCM 1

.control
set wr_singlescale
set wr_vecnames
save i(vfar) i(vfaro) i(vinh) i(vinf) i(vdd)
op
let isupply = -i(vdd)
print isupply > buffer_supply.txt
dc vin -0.3 0.3 2m
let current = i(vfar)
wrdata buffer_dc.txt current
ac lin 3 1meg 2meg
let output = -i(vfaro)
let held = -i(vinh)
let follow = -i(vinf)
wrdata buffer_ac.txt output held follow
.endc

.end
