* aegcsa_amp alone, slew with cf, rf and 2 pf as in the channel

vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrf VRF 0 {vrf}
vgain GAIN_LO 0 {vdd*gain_lo}
ib VDD IB {iamp}
xdut VDD 0 IB VCM IN OUT GAIN_LO aegcsa_amp
xfeedback VDD 0 IN OUT VRF GAIN_LO aegcsa_feedback
cload OUT 0 2p

* full scale through a capacitor from a 0.6 v step, in and out again
cinput IN STEP {charge/0.6}
vstep STEP 0 pulse(0 0.6 20n 0.1n 0.1n 200n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.02n 400n
wrdata amp_slew.txt v(out)
.endc

.end
