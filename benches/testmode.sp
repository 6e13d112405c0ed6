* aegcsa test mode, sequencer co-simulated, codes 1 to 15

.include spice/aegcsa_channel.spice


* supplies and reference
vdd VDD 0 {vdd}
iref VDD IREF 10u

* tester pins, 1 MHz clock
vclk CLK_PIN 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
vrst RST_PIN 0 pwl(0 0 2.2u 0 2.205u {vdd})
vtest TEST_PIN 0 pwl(0 0 10.25u 0 10.255u {vdd})
atester [0 TEST_PIN RST_PIN CLK_PIN] [pd_rst_in_d test_en_d rst_n_d clk_d] tester_in
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer, vectors msb first, model line written by make with the library's path
asequencer [pd_rst_in_d test_en_d rst_n_d clk_d] [pd_rst_d done_d inj3_d inj2_d inj1_d inj0_d] sequencer
.include build/cosim/aegcsa_sequencer_model.spice

* sequencer outputs with 3 ns edges through 1 kOhm
adrive [pd_rst_d done_d inj3_d inj2_d inj1_d inj0_d] [PD_RST DONE INJD3 INJD2 INJD1 INJD0] driver
.model driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=3n t_fall=3n
rinj0 INJD0 INJ0 1k
rinj1 INJD1 INJ1 1k
rinj2 INJD2 INJ2 1k
rinj3 INJD3 INJ3 1k

* channel
xdut VDD 0 IREF IN OUT FAR EN INJ0 INJ1 INJ2 INJ3 0 VCM VRF 0 0 aegcsa_channel
renable VDD EN 1k
cload OUT 0 2p

* detector
cdetector F IN 10p
rbias F VDET 10meg
vdet VDET 0 {vdd/2}
ccouple F FAR 100p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(inj0) v(test_pin) v(done)
tran 20n 640u
wrdata testmode.txt v(out) v(inj0) v(test_pin) v(done)
.endc

.end
