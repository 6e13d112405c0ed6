# Verilog-A channel

aegcsa_channel_model (aegcsa_channel.va) is a continuous-time model of the channel for OpenVAF. It reads as
the small-signal equations of the architecture: a two-stage amplifier given by its DC gain, poles and zero,
the feedback capacitor and Rf with the current limit of its return, the capacitance at IN, and the buffer as
a transconductance with its output conductance and the capacitance at FAR. The detector, its coupling
capacitor and the 2 pF load stay circuit elements of each bench. `make model` compiles it to
build/model/aegcsa_channel.osdi, which signoff loads through `[spice] osdi`.

The default parameters are the fit at tt. model/fit.py writes them into aegcsa_channel_defaults.vams, which
the model includes, and `make model-defaults` reruns that fit and rebuilds the model.

## Ports

| Port | Function |
|---|---|
| vdd, vss | supply, draws idd |
| in | amplifier input and near detector electrode, quiescent at vcm |
| out | amplifier output, quiescent at vcm, steps down by about 1 mV/fC |
| far | buffer output to the far electrode, quiescent at vcm |
| buf_en | above half of vdd the buffer follows in, below it holds far at vcm |
| inj0 to inj3 | a rising inj_i puts 2^i x cunit x V(inj_i) of the detector's sign into in, and draws no current |
| gain_lo | above half of vdd selects the quarter gain (0.24 to 2.4 pC), below it the specification's range |

The channel's IREF has no pin here, because the bias block is folded into vcm and idd.

## Equations

The input error e = vcm - V(in) drives the first pole, dx/dt = r(2 pi f1 a0 e) - 2 pi f1 x, where
r(u) = S tanh(u / S) with S = slew_fall for a falling output and slew_rise for a rising one. The poles f2 and
f3 and the zero fz follow, and OUT is held softly between out_low and out_high with a knee of soft.

The feedback carries cf d(V(out) - V(in))/dt. Rf carries ilim_fall tanh(v / (ilim_fall rf)) while OUT is below
IN by v, and (vrise / rf)(exp(v / vrise) - 1) while OUT is above it, so the return after a pulse is limited to
ilim_fall and both sides have a slope of 1/rf at zero.

In the quarter gain range cf, rf, ilim_fall, cin and slew_fall take the values cf_lo, rf_lo, ilim_fall_lo,
cin_lo and slew_fall_lo. The model moves between the two sets with a weight that goes from 0 to 1 as gain_lo
passes half of vdd, the same smooth switch as buf_en's. The knee vrise is one value for both ranges, because
the feedback's second branch holds devices equal to Rf, and the quarter range's fit returns the same knee
within 0.01 % at every corner.

The buffer's input is vcm + k (V(in) - vcm), with k going from 0 to 1 as buf_en passes half of vdd. It drives
ibuf tanh(gmb (input - V(far)) / ibuf) into FAR, which also has gob to vcm and cfar to vss. ca joins IN and FAR
(the feed-forward capacitor and the input pair's gate), and cin joins IN to vss.

## Parameters

Values are the defaults, from the model bench at tt with every block extracted (capacitance only), `make
model-defaults`. The quarter range's values come from the same block decks
run a second time with GAIN_LO high.

| Parameter | tt | Block run that sets it |
|---|---|---|
| vcm | 0.959 V | bias: operating point, mirror outputs into diodes as in the channel |
| a0, f1 | 463, 237 kHz | amp: open-loop ac with 2 pF and the feedback block on OUT, least squares on the complex logarithm down to a gain of 0.3 |
| fz, f2, f3 | 73.0, 213, 213 MHz | amp: the same fit |
| slew_fall, slew_rise | 98.6, 108.8 V/us | amp: 0.6 pC through 1 pF from a 0.6 V step into IN with the feedback block and 2 pF; scaled until the model's own run of that bench falls at the amplifier's 20-80 % rate (71.2 V/us) |
| slew_fall_lo | 66.8 V/us | amp with GAIN_LO high: 2.4 pC through 4 pF from a 0.6 V step, feedback block in the quarter range; scaled the same way to the amplifier's rate (57.4 V/us) |
| out_low, out_high | 0.00, 1.73 V | amp: dc sweep in open loop |
| soft | 20 mV | chosen, not fitted |
| cf, cf_lo | 0.917, 3.666 pF | feedback: ac at 10 MHz, OUT held, GAIN_LO low and high |
| rf, rf_lo | 7.38, 1.84 MOhm | feedback: ac at 10 Hz |
| ilim_fall, ilim_fall_lo | 5.88, 23.5 nA | feedback: dc sweep of OUT from 0.75 V below IN to 0.35 V above, tanh fit below |
| vrise | 56 mV | feedback: the same sweep, exponential fit above |
| cin, cin_lo | 0.493, 0.987 pF | amp input with OUT held, buffer input with FAR following IN, injection array with INJ low, feedback's stray at IN with GAIN_LO low and high |
| gmb, ibuf | 2.79 mS, 0.658 mA | buffer: dc sweep of IN by 0.3 V either way, FAR held at vcm |
| gob, cfar | 117 uS, 23 fF | buffer: ac at 1 MHz into FAR, both inputs held |
| ca | 0.257 pF | buffer: capacitance at IN with FAR held, less that with FAR following IN |
| cunit | 21.8 fF | inject: charge of code 15 into IN held at vcm, over 15 x VDD |
| idd | 1.29 mA | supply currents of the bias, amp and buffer runs |

The feedback's stray capacitance at IN grows from 79 fF to 548 fF at tt when the switch closes, because the
switch's channels and the second branch's plates then hang on IN, so cin_lo is nearly twice cin.

## Model bench

`model` in signoff/aegcsa.toml runs python3 model/fit.py once a corner. It writes the decks of model/blocks
and the two pulse decks into the run folder with signoff's header and netlists, fits the parameters, and runs
the transistor channel and the model on the pulse bench's own case (0.6 pC as 300 uA for 2 ns, 10 pF detector,
100 pF coupling, 10 MOhm bias, 2 pF load, buffer enabled, GAIN_LO low). It prints rise_error_pct (model rise
over transistor rise, less one), the model's rise_ns and gain_mv_fc, and the transistor figures. The same
comparison is made in the quarter range, 2.4 pC as 1.2 mA for 2 ns with GAIN_LO high and everything else
equal, and printed as rise_error_lo_pct, rise_lo_ns and gain_lo_mv_fc beside transistor_rise_lo_ns and
transistor_gain_lo_mv_fc. The runs with GAIN_LO high are kept in the folder gain_lo of the run. The bench
also prints the slew rates of both ranges, the quarter range's vrise as vrise_lo_mv, and every fitted
parameter. Any failed simulation or fit ends it with a non-zero exit. The row model holds the rise error to
the specification's 15 %, and the project's row model_rise holds the model's own rise to 25 ns, so a slip in a
block that moves the fitted parameters also fails a model figure.

Results of the model bench in the full sign-off run (`make signoff`, as CI runs it). The block runs take each
block's own extraction, and the transistor pulse is one flat extraction of the drawn macro:

| Corner | Transistor rise | Model rise | Rise error | Transistor gain | Model gain |
|---|---|---|---|---|---|
| tt | 11.46 ns | 11.59 ns | +1.2 % | 0.989 mV/fC | 0.987 mV/fC |
| ss_cold | 10.85 ns | 10.69 ns | -1.4 % | 0.884 mV/fC | 0.884 mV/fC |
| ss_hot | 13.91 ns | 13.81 ns | -0.7 % | 0.884 mV/fC | 0.882 mV/fC |
| ff_cold | 9.14 ns | 9.48 ns | +3.7 % | 1.113 mV/fC | 1.111 mV/fC |

The same runs in the quarter range, 2.4 pC:

| Corner | Transistor rise | Model rise | Rise error | Transistor gain | Model gain |
|---|---|---|---|---|---|
| tt | 10.24 ns | 10.37 ns | +1.3 % | 0.2487 mV/fC | 0.2471 mV/fC |
| ss_cold | 9.27 ns | 9.49 ns | +2.3 % | 0.2220 mV/fC | 0.2213 mV/fC |
| ss_hot | 11.86 ns | 12.06 ns | +1.7 % | 0.2222 mV/fC | 0.2213 mV/fC |
| ff_cold | 8.82 ns | 9.06 ns | +2.7 % | 0.2798 mV/fC | 0.2782 mV/fC |

## Records

Two records are runs of the model with its default parameters, outside CI, written by model/records.py
through model/records.toml:

- doc/records/model_linearity.csv (`make model-linearity`): the gain from 0.01 to 0.7 pC with a 10 pF
  detector. It runs from 0.982 to 0.987 mV/fC, within 0.44 % of a straight line.
- doc/records/model_cdet.csv (`make model-cdet`): rise and gain against a detector of 1 to 30 pF, bootstrap
  on and off, with the extracted transistors at 1, 10 and 30 pF beside them. The model's rise lies within -0.2 to
  +2.5 % of the transistors' at those points, 7.19 against 7.01 ns at 1 pF and 22.9 against 22.5 ns at 30 pF
  with the bootstrap on; the transistor points are the drawn macro as one flat extraction.

Both records were written with the defaults above, and both run with GAIN_LO low.

## What the model leaves out

- It makes no noise, so ENC comes from the transistors alone.
- It has no temperature or supply dependence. The defaults hold at tt, and the bench fits each corner anew.
- The amplifier's poles were fitted with 2 pF and Cf on OUT, so another load does not move them as it would
  move the transistors' output pole.
- IN, OUT and FAR sit exactly at vcm, with no offset of the amplifier or the buffer.
- The buffer's mirror pole is left out. Its transconductance lags by 1.2 degrees at 32 MHz at ss_cold
  (buffer alone, ac run outside the bench).
- The rising slew takes the falling fit's scale, and the model's rising rate is 0.95 of the amplifier's at
  tt (74.6 against 78.6 V/us, model bench at tt, every block extracted), which bears on OUT's return after a falling INJ edge.
- In the quarter range the amplifier keeps the low range's gain, poles and rising slew, although the second
  sink leg and 4 Cf on OUT move its output stage. idd stays the low range's, while the amplifier alone draws
  0.67 mA with GAIN_LO low and 1.18 mA with it high (schematic, tt, operating point outside the bench).
