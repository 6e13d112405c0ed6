* aegcsa_bias alone, the amplifier and buffer outputs into the diodes that take them in the channel

vdd VDD 0 {vdd}
iref VDD IREF 10u
xdut VDD 0 IREF IBAMP IBBUF VCM VRF 0 0 aegcsa_bias

vamp IBAMP DAMP 0
xdamp DAMP DAMP 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbuf IBBUF DBUF 0
xdbuf DBUF DBUF 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let vcm = v(vcm)
let vrf = v(vrf)
let iamp = i(vamp)
let ibuf = i(vbuf)
let isupply = -i(vdd)
print vcm vrf iamp ibuf isupply > bias.txt
.endc

.end
