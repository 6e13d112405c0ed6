* verilog-a amplifier alone, the same slew bench as the transistors

vdd VDD 0 {vdd}
nchannel VDD 0 IN OUT FAR 0 0 0 0 0 channel
cload OUT 0 2p

* 0.6 pc through 1 pf, in and out again
cinput IN STEP 1p
vstep STEP 0 pulse(0 0.6 20n 0.1n 0.1n 200n 1)

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.02n 400n
wrdata amp_slew_model.txt v(out)
.endc

.end
