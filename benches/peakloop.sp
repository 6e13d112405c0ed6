* aegcsa peak detector loop gain, armed and in reset, at three levels of SHAPED

* The loop is closed inside the cell, from PEAK to the input that SHAPED is
* compared with, so it can not be broken at a pin. The OTA answers PEAK minus
* SHAPED, so an AC source on SHAPED stands for a series source in the feedback
* input, and its load side is a MOS gate, which makes the current injection of
* the two-injection method return exactly the voltage figure. The loop gain is
* then -driver/load with driver = v(peak) and load = v(peak) - v(shaped).
* Below the crossover this figure also carries the OTA's common-mode answer,
* and the hold capacitor makes the loop an integrator, so the margin is read
* at the crossover alone.

* Armed, the sink is held conducting by 0.5 uA pushed into the hold node, the
* current that tracks SHAPED falling at 0.25 V/us. In reset the sink balances
* the cell's own pull-up.

.param level=0.95 reset=0 track=0.5u

* supplies, and the bias block's IBPK current
vdd VDD 0 {vdd}
ibias VDD IBIAS 6.7u

* detector
xdut VDD 0 IBIAS SHAPED PD_RST PEAK aegcsa_peak
cload PEAK 0 2p
vshaped SRC 0 dc {level} ac 1
rshaped SRC SHAPED 2k
vrst RSTP 0 {vdd*reset}
rrst RSTP PD_RST 1k
itrack VDD xdut.hold {track*(1-reset)}

.control
set wr_singlescale
set wr_vecnames

foreach height 0.95 0.3 0.17
  alterparam level = $height

  alterparam reset = 0
  reset
  op
  print v(peak) v(shaped) > peakloop_op_armed_{$height}.txt
  ac dec 20 1k 1g
  let driver = v(peak)
  let load = v(peak) - v(shaped)
  wrdata peakloop_armed_{$height}.txt driver load

  alterparam reset = 1
  reset
  op
  print v(peak) v(shaped) > peakloop_op_reset_{$height}.txt
  ac dec 20 1k 1g
  let driver = v(peak)
  let load = v(peak) - v(shaped)
  wrdata peakloop_reset_{$height}.txt driver load
end
.endc

.end
