* aegcsa peak detector on its own: CR-RC pulses of four heights, reset by PD_RST as the sequencer drives it

* PD_RST is high for 8 us and falls 1 us before the pulse. SHAPED falls from
* 0.95 V with the ideal CR-RC shape (tau 1 us, extreme 1 us after the start),
* then a positive pulse of 0.6 V, as the falling INJ edge gives, comes 10 us
* later while the level is held. PD_RST rises again 22.5 us after the pulse.

.param height=0.2 vcm=0.95 tau=1u start=9u lift=0.6 lifted=20u rearm=31.5u

* supplies, and the bias block's IBPK current
vdd VDD 0 {vdd}
ibias VDD IBIAS 6.7u

* detector
xdut VDD 0 IBIAS SHAPED PD_RST PEAK aegcsa_peak
cload PEAK 0 2p
bshaped SRC 0 v = {vcm} - {height}*((time-start)/tau)*exp(1-(time-start)/tau)*(time>start)
+ + {lift}*((time-lifted)/tau)*exp(1-(time-lifted)/tau)*(time>lifted)
rshaped SRC SHAPED 2k
vrst RSTP 0 pwl(0 {vdd} 8u {vdd} 8.01u 0 {rearm} 0 {rearm+10n} {vdd})
rrst RSTP PD_RST 1k

.control
set wr_singlescale
set wr_vecnames
save v(peak) v(shaped) v(pd_rst)

foreach step 0.06 0.2 0.6 0.7
  alterparam height = $step
  reset
  tran 5n 40u 0 20n
  wrdata peakblock_{$step}.txt v(peak) v(shaped) v(pd_rst)
end
.endc

.end
