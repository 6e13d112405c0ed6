* verilog-a amplifier alone, the same slew bench as the transistors

vdd VDD 0 {vdd}
vgain GAIN_LO 0 {vdd*gain_lo}
nchannel VDD 0 IN OUT FAR 0 0 0 0 0 GAIN_LO channel
cload OUT 0 2p

* full scale through a capacitor from a 0.6 v step, in and out again
cinput IN STEP {charge/0.6}
vstep STEP 0 pulse(0 0.6 20n 0.1n 0.1n 200n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.02n 400n
wrdata amp_slew_model.txt v(out)
.endc

.end
