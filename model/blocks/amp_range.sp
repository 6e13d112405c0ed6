* aegcsa_amp alone, output range in open loop

vdd VDD 0 {vdd}
vcm VCM 0 {vcm}
ib VDD IB {iamp}
xdut VDD 0 IB INP VCM OUT 0 aegcsa_amp
cload OUT 0 2p
vinp INP VCM 0

.control
set wr_singlescale
set wr_vecnames
save v(out)
dc vinp -0.2 0.2 1m
wrdata amp_range.txt v(out)
.endc

.end
