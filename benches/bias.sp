* aegcsa_bias operating point, loaded by the bias diodes of the amplifier, the buffer and the next stage

* supplies and the bench reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

xdut VDD 0 IREF IBAMP IBBUF VCM VRF IBSH IBPK aegcsa_bias

* bias diodes, W 2 um, L 0.5 um, through current probes
vamp IBAMP DAMP 0
vbuf IBBUF DBUF 0
vsh IBSH DSH 0
vpk IBPK DPK 0
xdamp DAMP DAMP 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdbuf DBUF DBUF 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsh DSH DSH 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdpk DPK DPK 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
op
let vcm_v = v(vcm)
let vrf_v = v(vrf)
let ibamp_ua = i(vamp) * 1e6
let ibbuf_ua = i(vbuf) * 1e6
let ibsh_ua = i(vsh) * 1e6
let ibpk_ua = i(vpk) * 1e6
let mirror_ratio = i(vamp) / i(vbuf)
print vcm_v vrf_v ibamp_ua ibbuf_ua ibsh_ua ibpk_ua mirror_ratio
.endc

.end
