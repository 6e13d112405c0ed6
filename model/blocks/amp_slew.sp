* aegcsa_amp alone, slew with cf, rf and 2 pf as in the channel

vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
vrf VRF 0 {vrf}
ib VDD IB {iamp}
xdut VDD 0 IB VCM IN OUT 0 aegcsa_amp
xfeedback VDD 0 IN OUT VRF 0 aegcsa_feedback
cload OUT 0 2p

* 0.6 pc through 1 pf, in and out again
cinput IN STEP 1p
vstep STEP 0 pulse(0 0.6 20n 0.1n 0.1n 200n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.02n 400n
wrdata amp_slew.txt v(out)
.endc

.end
