# aegcsa charge-sensitive preamplifier channel

aegcsa is one channel of a charge-sensitive preamplifier (CSA) for a scintillator or silicon radiation detector,
delivered as hard IP on the SKY130 1.8 V devices. Charge from the detector's near electrode is integrated on a
0.916 pF feedback capacitor, so OUT steps down by about 1 mV/fC. A unity-gain buffer copies the CSA input onto
the detector's far electrode through the coupling capacitor, and the 10 pF detector seen by the CSA shrinks by one
minus the buffer gain. With a 10 pF detector the channel rises in 11.4 ns at the typical corner, against 42 ns
with the bootstrap disabled. The bootstrapping follows *Integrated Circuit Design for Radiation Sensing and
Hardening* (I. Kwon, 2015), chapter 3.

A static pin GAIN_LO selects a second range of a quarter of the gain, about 0.25 mV/fC from 0.24 to 2.4 pC with
the same output swing, for a scintillator's larger charges. This mode lies beyond the specification, and the
project's own rows hold it (see Quarter gain range). A 4-bit array of injection units (21.8 fF each, extracted)
and a small synchronous sequencer give the production tester a charge-injection test mode. The sequencer is delivered as SystemVerilog with a routed reference implementation.

## Block diagram

```
                                  aegcsa_channel
                           +-- aegcsa_feedback: Cf 0.916 pF || Rf PMOS ---------+
                           |   GAIN_LO high: S adds 3 Cf || Rf / 3               |
   detector (application)  |                                                     |
  F --+-- Cdet 10 pF --+   |                                                     |
      +-- I(t) ------->+-- IN --> [-] aegcsa_amp --------------------------------+-- OUT --- 2 pF
      |                    |      [+] VCM
      |                    +--> aegcsa_buffer (IN, or VCM when BUF_EN is low) ---+
      +-- 10 MOhm -- VDET                                                        |
      +-- 100 pF ------------------------------------------------------ FAR <----+

  INJ[3:0] --> aegcsa_inject (15 x 21.8 fF, two inverters a bit) --> IN
  IREF --> aegcsa_bias (cascoded mirrors, VCM, Rf gate) --> every block
  CLK, RST_N, TEST_EN --> aegcsa_sequencer --> INJ[3:0], DONE
```

Only Cc/(Cc + Cdet) = 100/110 of the detector's charge reaches Cf, because the rest stays on the detector in
series with its coupling capacitor. The gain is therefore 0.909/Cf, which is why Cf is 0.916 pF rather than 1 pF.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one domain for the analog blocks and the injection drivers |
| IREF | in | reference current, 10 uA sourced into the pin |
| IN | in | CSA input and near detector electrode, DC-coupled, quiescent at VCM |
| OUT | out | charge output, quiescent at VCM, about -1 mV/fC |
| FAR | out | buffer output, drives the far electrode through the coupling capacitor, quiescent at VCM in both modes |
| BUF_EN | in | static 1.8 V logic, high enables the bootstrap, low holds FAR at VCM |
| INJ0 to INJ3 | in | 1.8 V logic from the sequencer, a rising INJi injects 2^i x 21.8 fF x VDD into IN |
| GAIN_LO | in | static 1.8 V logic, high selects the quarter gain (0.24 to 2.4 pC), low the specification's range |
| VCM | out | the common-mode reference, for the next stage only; no DC load |
| VRF | out | Rf's gate bias, for the next stage's pole-zero devices only; no DC load |
| IBSH, IBPK | out | bias currents of the shaper and the peak detector, 6.7 to 7.3 uA each sourced out of the pin into a diode to VSS (bias bench of the aegcsa_bias configuration, extracted, four corners) |

| Sequencer port | Direction | Function |
|---|---|---|
| CLK | in | 1 MHz from the tester |
| RST_N | in | asynchronous reset, active low |
| TEST_EN | in | asynchronous from the tester, synchronised for both edges |
| INJ[3:0] | out | registered code to the injection array |
| DONE | out | registered, high from the end of the sequence until TEST_EN falls |
| PD_RST_IN | in | the application's reset of the peak detector, passed to PD_RST outside test mode |
| PD_RST | out | to the peak detector: PD_RST_IN outside test mode, registered from the sequence in test mode |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Reference current IREF | 10 uA |
| Detector | 10 pF, biased through 10 MOhm, far electrode coupled to FAR by 100 pF |
| Load on OUT | 2 pF |
| Stray capacitance at FAR | small against 1 pF (see Stray capacitance at FAR and IN) |
| Capacitance from IN to ground | not bootstrapped, slows the rise; keep it small against 1 pF (see Stray capacitance at FAR and IN) |
| Input charge | 0.06 to 0.6 pC (GAIN_LO low) or 0.24 to 2.4 pC (GAIN_LO high), of the sign that steps OUT down |
| Mean detector current into IN | below 4.1 nA at every corner (see Rate limit) |

## Characteristics

Every figure in this section comes from `signoff run signoff/aegcsa.toml` in the full sign-off run (`make signoff`,
which `make test` runs in CI) unless stated.
In that run every deck that instantiates the channel simulates one flat extraction of the drawn macro
(capacitance only), top-level wiring included, and the column Source marks such figures as extracted. The loop
bench, which breaks both loops inside the macro, the inject bench, which holds the array's IN at VCM, and the
model's block runs use each block's own extraction. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V,
-40 C, resistors and capacitors high), ss_hot (ss, 1.71 V, 85 C, high) and ff_cold (ff, 1.89 V, -40 C, low).
Mismatch runs use 20 fixed seeds of the pulse bench and 10 of the test-mode bench at tt.

| Row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Charge gain, 0.06 to 0.6 pC, bootstrap on | 0.85 to 1.15 mV/fC | 0.987 to 0.988 mV/fC | 0.882 (ss_cold), 1.113 (ff_cold) | extracted |
| Charge gain with mismatch | 0.85 to 1.15 mV/fC | 0.986 to 0.989 mV/fC | | extracted |
| Rise time 10-90 %, 0.6 pC as 300 uA for 2 ns | 25 ns or less | 11.39 ns | 13.91 ns (ss_hot) | extracted |
| Rise time, bootstrap on over off | 0.5 or less | 0.269 | 0.297 (ss_cold) | extracted |
| ENC estimate, 10 kHz to 100 MHz, bootstrap on | 8000 e rms or less | 2294 e | 2630 e (ss_hot) | extracted |
| Phase margin, CSA loop, bootstrap on | 50 deg or more | 110 deg | 99 deg (ss_cold) | extracted |
| Phase margin, CSA loop, bootstrap off | 50 deg or more | 101 deg | 100 deg (ff_cold) | extracted |
| Phase margin, buffer loop, enabled and disabled | 50 deg or more | 96 deg | 92 deg (ff_cold) | extracted |
| Test-mode peak error, codes 1 to 15 | within 5 % | 0.28 % | 0.65 % (ff_cold) | extracted, with the RTL |
| Test-mode peak error with mismatch | within 5 % | -0.01 to 0.48 % | | extracted, with the RTL |
| DONE after the rising TEST_EN | 600 to 605 us | 604.25 us | 604.25 us | extracted, with the RTL |
| Supply power, idle, bootstrap on | 6 mW or less | 2.39 mW | | extracted |
| Start-up to OUT within 10 mV of IN | 10 ms or less | 2.75 ms | 3.53 ms (ss_hot) | extracted |
| Model rise error against the transistors | within 15 % | +0.5 % | +2.7 % (ff_cold) | model against extracted |
| Sequencer bench, failed checks | 0 | 0 of 175 | | RTL with the model |
| Sequencer reset test, unknown outputs | 0 | 0 | | RTL in Icarus |
| Sequencer setup slack, slow and fast, 5 % derate | 0 ns or more | 598.3 ns | | routed sequencer |
| Sequencer hold slack, slow and fast, 5 % derate | 0 ns or more | 0.21 ns (fast) | | routed sequencer |
| Sequencer routing and antenna violations | 0 | 0 and 0 | | routed sequencer |

The two stretch rows are met at every corner in the same run.

| Stretch row | Goal | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Rise time 10-90 % | 15 ns or less | 11.39 ns | 13.91 ns (ss_hot) | extracted |
| ENC estimate | 5000 e rms or less | 2294 e | 2630 e (ss_hot) | extracted |

The ENC is an estimate: the output noise of a .noise analysis from 10 kHz to 100 MHz, divided by the charge gain
measured in the same deck, with no shaper. It includes the thermal noise of the kit's poly resistors (the
amplifier's nulling resistor and the bias block's resistors), which the combined models used by the benches make
noisy. `make noise-poly`, outside CI, reruns the noise bench with plain resistors of the same values in their
place and with those resistors silent: the poly resistors add a few electrons to the ENC
(doc/records/noise_poly.csv, run before the gain range was added). The ENC at tt fell from 2803 to 2654 e (before the macro was drawn) when
the amplifier gained its second sink leg: with GAIN_LO low the leg is off, but its devices lower the output noise
density above a few MHz (46.1 against 41.6 nV/rtHz at 31.6 MHz, doc/plots/noise_spectrum.sp at tt on the
extracted blocks, amplifier before and after, run outside CI), where the amplifier's unity-gain frequency also
moved from 180 to 188 MHz. The ENC at tt fell again, from 2651 to 2294 e, when the bias reference diode and its
mirror device grew to W 4 / L 2 and the buffer's tail gates were filtered (design review, case 39). The same run
holds the design's own rows.

| Design row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Overshoot of the enabled CSA loop at 0.06 pC | 2 % or less | 0.19 % | 0.25 % (ff_cold) | extracted |
| One minus the buffer gain at the CSA crossover | 5 % or less | 2.73 % | 3.17 % (ss_hot) | extracted |
| FAR's move after each change of BUF_EN | 100 mV or less | 44 mV | 63 mV (ss_hot) | extracted |
| OUT within 10 mV of IN after each change of BUF_EN | 100 us or less | 11.9 us | 16.2 us (ss_hot) | extracted |
| Return after 0.6 pC to within 10 mV of the baseline | 250 us or less | 94 us | 114 us (ss_hot) | extracted |
| Charge of code 15 into IN held at VCM, tt only | 0.5723 to 0.6077 pC | 0.589 pC | | extracted |
| Rise time of the model fitted at the corner | 25 ns or less | 11.45 ns | 13.69 ns (ss_hot) | model |
| Second 0.6 pC pulse 50 us after the first, gain over the first's | 0.98 to 1.02 | 0.998 | 0.996 (ss_hot) | extracted |
| OUT's largest move within 30 us of a 20 mV step on VDD | 10 mV or less | 8.58 mV | 9.19 mV (ff_cold) | extracted |
| Quarter range: gain, 0.24 to 2.4 pC | 0.2125 to 0.2875 mV/fC | 0.2481 to 0.2486 mV/fC | 0.2214 (ss_cold), 0.2799 (ff_cold) | extracted |
| Quarter range: gain with GAIN_LO low over high, 0.6 pC | 3.92 to 4.08 | 3.979 | 3.973 (ff_cold), 3.986 (ss_cold) | extracted |
| Quarter range: rise time 10-90 %, 2.4 pC as 1.2 mA for 2 ns | 25 ns or less | 10.11 ns | 11.77 ns (ss_hot) | extracted |
| Quarter range: phase margin, CSA loop, bootstrap on | 50 deg or more | 106 deg | 69 deg (ss_cold) | extracted |
| Quarter range: phase margin, CSA loop, bootstrap off | 50 deg or more | 116 deg | 114 deg (ff_cold) | extracted |
| Quarter range: overshoot at 0.24 and at 2.4 pC | 2 % or less | 0.51, 0.67 % | 0.63, 0.82 % (ff_cold) | extracted |
| Quarter range: OUT within 10 mV of IN after each change of GAIN_LO | 100 us or less | 0.58 us | 6.9 us (ss_cold) | extracted |
| Quarter range: model rise error against the transistors, 2.4 pC | within 15 % | +0.8 % | +2.1 % (ss_cold) | model against extracted |

The model's gain from 0.01 to 0.7 pC stays within 0.44 % of a straight line (0.982 to 0.987 mV/fC, model with
its tt fit, `make model-linearity`, doc/records/model_linearity.csv). The transistors were not run over that
range.

## Quarter gain range

With GAIN_LO high the feedback's lvt transmission gate S joins a second branch from a node X2 to OUT in parallel
with Cf and Rf: three MIM plates equal to Cf's and three devices equal to Rf on the same gate. The feedback is then
4 Cf in parallel with Rf / 4, so the gain is a quarter, Rf Cf and the return time are unchanged, and the ratio of
the two gains is a ratio of matched plates. With GAIN_LO low, S is off and Rf2 holds X2 at OUT's DC level. The
amplifier enables a second output sink in the quarter range, because at full scale there IN jumps by a few
hundred mV, the output PMOS turns off and OUT would slew on one sink and overshoot (design review, case 29).
Change GAIN_LO only while the channel is idle. OUT is back within 10 mV of IN within 7 us of a change at every
corner.

The range bench drives the pulse bench's detector with 0.24, 0.8 and 2.4 pC (2.4 pC as 1.2 mA for 2 ns),
bootstrap on, and the loop and noise benches repeat their runs with GAIN_LO high (full sign-off run, every block
extracted). The rows are the project's own, at every corner. The ENC in this range is an estimate and no row
holds it. The overshoot is read as the loop bench reads its own: the peak over the settled level on a line
through the output 200 and 400 ns after the edge.

| Corner | Gain, 0.24 to 2.4 pC | Ratio of the ranges at 0.6 pC | Rise at 2.4 pC | Overshoot at 0.24, 2.4 pC | Phase margin, on and off | Settle after a change | ENC |
|---|---|---|---|---|---|---|---|
| tt | 0.2481 to 0.2486 mV/fC | 3.979 | 10.11 ns | 0.51, 0.67 % | 106, 116 deg | 0.58 us | 4216 e |
| ss_cold | 0.2214 to 0.2218 mV/fC | 3.986 | 9.10 ns | 0.23, 0.39 % | 69, 131 deg | 6.9 us | 3749 e |
| ss_hot | 0.2216 to 0.2220 mV/fC | 3.983 | 11.77 ns | 0.39, 0.54 % | 106, 118 deg | 2.2 us | 5307 e |
| ff_cold | 0.2796 to 0.2799 mV/fC | 3.973 | 8.61 ns | 0.63, 0.82 % | 103, 114 deg | 0.44 us | 3177 e |

The second sink adds 0.52 mA, so the channel draws 3.33 mW idle with GAIN_LO high (power bench, tt). The test
mode's code 15 (0.59 pC) gives a quarter of its step in the quarter range. The rate limit below holds in both
ranges by design, because the branch puts three more devices equal to Rf beside it, but only GAIN_LO low was run.

## Rate limit

Rf is a long-channel PMOS biased in weak inversion, so it is a resistor only for small steps (7.4 MOhm at tt by
the model's fit). A full-scale step returns at Rf's current limit of a few nA, and because the near electrode is
DC-coupled to IN, the same limit bounds the detector's mean current. The table gives the time until OUT is back
within 10 mV of its baseline, and the mean detector current at which OUT's quiescent level has dropped by 0.1 V,
which still leaves room below it for a 0.6 pC step (rfreturn bench in the CI run, extracted).

| Corner | Return after 0.06 pC | Return after 0.6 pC | Largest mean current | Rate of 0.6 pC pulses |
|---|---|---|---|---|
| tt | 15.4 us | 94 us | 5.4 nA | 9.0 kHz |
| ss_cold | 16.9 us | 109 us | 4.7 nA | 7.9 kHz |
| ss_hot | 19.2 us | 114 us | 4.6 nA | 7.7 kHz |
| ff_cold | 12.4 us | 79 us | 6.3 nA | 10.5 kHz |

## Pile-up

A second pulse that comes before OUT has returned is read from a baseline that is still below the quiescent
level, so its step runs towards OUT's lower rail. The pileup bench sends 0.6 pC and a second 0.6 pC 30 us or 50 us
later, and gives the second pulse's gain, read from the baseline just before its own edge, over that of the first
(CI run, extracted). At 30 us OUT has come back by only about a third and the second pulse reads up to 5 % low.
From 50 us on it reads within 1 %, which the row above holds within 2 % at every corner.

| Corner | Gain of the first pulse | Second at 30 us, over the first | Second at 50 us, over the first |
|---|---|---|---|
| tt | 0.988 mV/fC | 0.968 | 0.998 |
| ss_cold | 0.883 mV/fC | 0.984 | 0.998 |
| ss_hot | 0.883 mV/fC | 0.973 | 0.996 |
| ff_cold | 1.112 mV/fC | 0.951 | 0.999 |

## Supply rejection

With the channel idle and the detector on, a 20 mV step on VDD with 10 ns edges moves OUT by 8 to 9 mV, the
equivalent of about 8 fC at the input, and a small signal on VDD reaches OUT and VCM as below (supply bench, CI
run, extracted). Most of it enters through the buffer: FAR follows the buffer's supply by about -28 dB, and the
detector couples FAR's move into IN, where the CSA amplifies it about ten times. VCM's filter keeps VDD off VCM
above a few kHz. A quiet supply for the channel is therefore recommended, and a slow supply change moves OUT's
quiescent level with VCM. OUT's move after the step grew by about 0.6 mV at every corner when the gain range was
added (8.05 to 8.58 mV at tt). The range switch's PMOS, whose n-well and gate sit at VDD while GAIN_LO is low and
whose junctions lie on IN, is a likely path; no run has separated it.

| Corner | OUT's largest move within 30 us of the step | VDD to OUT, 10 kHz | VDD to OUT, 1 MHz | VDD to VCM, 10 kHz | VDD to VCM, 1 MHz |
|---|---|---|---|---|---|
| tt | -8.58 mV | -12.6 dB | -7.3 dB | -22.4 dB | -44.1 dB |
| ss_cold | -7.97 mV | -12.7 dB | -8.0 dB | -23.3 dB | -45.2 dB |
| ss_hot | -8.02 mV | -12.1 dB | -7.9 dB | -25.2 dB | -45.0 dB |
| ff_cold | -9.19 mV | -12.8 dB | -6.8 dB | -19.5 dB | -43.1 dB |

## Detector capacitance

The rise grows with the detector capacitance much more slowly with the bootstrap on, and the gain falls as
100/(100 + Cdet) of the charge reaches Cf. Transistor points at 1, 10 and 30 pF lie beside the model's curves
(tt, `make model-cdet`, doc/records/model_cdet.csv, the drawn macro as one flat extraction, run before the bias
reference repair and not rerun since).

| Detector | Rise, on | Rise, off | Gain, on | Source |
|---|---|---|---|---|
| 1 pF | 7.01 ns | 11.38 ns | 1.074 mV/fC | extracted |
| 10 pF | 11.46 ns | 43.17 ns | 0.989 mV/fC | extracted |
| 30 pF | 22.47 ns | 95.40 ns | 0.833 mV/fC | extracted |

With the bootstrap on, the rise stays below 25 ns up to 30 pF, but above about 27 pF the gain at tt falls
below 0.85 mV/fC (model, 0.867 mV/fC at 25 pF and 0.833 at 30 pF).

![Rise time against detector capacitance](datasheet_rise_cdet.png)

## Stray capacitance at FAR and IN

The buffer restores FAR through its transconductance, and board capacitance at FAR is not bootstrapped. It slows
the rise and makes the enabled loop ring, so the peak overshoots the settled step. The settled gain does not
move. Keep FAR's stray well below 1 pF where the peak is read as the charge.

| Stray at FAR | Rise 10-90 % | Overshoot |
|---|---|---|
| none | 11.4 ns | 0.2 % |
| 2 pF | 11.6 ns | 2.5 % |
| 5 pF | 14.0 ns | 7.8 % |
| 10 pF | 17.1 ns | 11.9 % |
| 20 pF | 21.3 ns | 14.3 % |

These figures are from doc/plots/far_stray.sp at tt, run by `make datasheet-plots` on the drawn macro as one
flat extraction (doc/records/far_stray.md).

Capacitance from IN to ground, such as the pad, its ESD and the wiring to an off-chip detector, is not
bootstrapped either and adds to the detector's capacitance as the CSA sees it. With 5 pF from IN to ground the
rise fails the specification's 25 ns at tt and ss_hot (the pulse bench with that capacitance added, run outside
CI). Every row in this datasheet was run with no capacitance on IN beyond the macro's own wiring.

## Test mode

On a rising TEST_EN the sequencer steps the code from 1 to 15. Each code is held on INJ[3:0] for 20 clock cycles
and cleared for 20 more, and then DONE rises. Only the bits of the current code move, so every rising edge
injects k x 21.8 fF x VDD into IN and steps OUT down by about k x 43 mV at 1.8 V. The falling edge lifts OUT by the
same step, from wherever Rf's return has brought it. The peak of each response is read from the baseline just
before its rising edge, and the code's peak is compared with k/15 of code 15's.

| Event | Clock cycle |
|---|---|
| TEST_EN rises | 0 (asynchronous) |
| PD_RST high | second rising clock edge after TEST_EN rises, for two cycles |
| INJ = 1 | fifth rising clock edge after TEST_EN rises (4 to 5 cycles later), one cycle after PD_RST falls |
| INJ = k | 40 (k - 1) cycles after INJ = 1, for 20 cycles |
| PD_RST high in each code | cycles 31 to 38 after INJ = k rises, low again one cycle before INJ = k + 1 |
| DONE rises | 600 cycles after INJ = 1 |
| INJ and DONE clear | third rising clock edge after TEST_EN falls |

At 1 MHz DONE comes 604 to 605 us after TEST_EN rises (604.25 us in the test-mode bench). TEST_EN passes a
two-flop synchroniser on both edges, so INJ and DONE move only on clock edges, and a low of TEST_EN that spans
no rising clock edge may be missed. A new sequence needs a synchronised low and then a high. RST_N clears the
synchroniser, so a TEST_EN that is already high when RST_N is released starts a sequence. A low RST_N in the
middle of a code clears INJ at once.

![Test sequence](datasheet_testmode.png)

## Next stage: shaper and peak detector

aegcsa_frontend (spice/aegcsa_frontend.spice) places the channel, a CR-RC shaper (aegcsa_shaper) and a peak
detector (aegcsa_peak). The shaper and the peak detector are schematics beside the drawn channel and are not drawn
yet. OUT's only load on chip is the shaper. The channel passes VCM, VRF and two bias currents of 6.7 to 7.3 uA
(IBSH, IBPK) to the next stage, and the frontend keeps them inside.

| Port of aegcsa_frontend | Direction | Function |
|---|---|---|
| the channel's twelve | as the channel's | OUT stays a pin, loaded on chip by the shaper alone |
| SHAPED | out | CR-RC output, quiescent at VCM, falls by about 1 mV/fC at its peak |
| PEAK | out | SHAPED's lowest level since the last reset, less a slow drift while armed (see Peak detector), for an ADC, load 2 pF |
| PD_RST | in | 1.8 V logic, high resets the peak detector to SHAPED's level, low arms it |

### Transfer

The shaper differentiates OUT through Cd into A1's virtual ground VG, with Rpz beside Cd, and A1's feedback Cs
in parallel with Rs sets the first pole. The active integrator around A2 (R2f in parallel with C2f, R2i from A1)
sets the second pole and the rest of the gain, and a 100 ns low-pass (RO, CO) follows A2 outside its loop. Cd is
two MIM plates each equal to the feedback's extracted Cf (0.916 pF at tt) and Rpz is two devices equal to Rf on
VRF, so Rpz Cd equals Rf Cf. The input current Cd dOUT/dt plus Rpz's current is then zero after the step at any
amplitude, the current-limited return included, and in both gain ranges, and SHAPED carries no tail of Rf Cf.
Rs Cs = R2f C2f = 0.85 us, Cd / Cs = 0.45 and R2f / R2i = 6.3, so that SHAPED peaks about 1 us after the charge
with the same gain as OUT within a few percent. Both stages invert, so SHAPED rests at VCM and falls. Ratios of
plates and resistors set the shaper's gain, so SHAPED's gain spreads with Cf alone.

The figures below come from the full sign-off run: the channel is its flat extraction and the shaper and the
peak detector are schematics.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| OUT's gain with the shaper as its only load, 0.06 to 0.6 pC | 0.85 to 1.15 mV/fC | 0.989 to 0.990 mV/fC | 0.883 (ss_cold), 1.115 (ff_cold) |
| OUT's rise 10-90 %, 0.6 pC, same load | 25 ns or less | 12.12 ns | 14.53 ns (ss_hot) |
| SHAPED's peaking time, from the charge to SHAPED's extreme | 0.7 to 1.4 us | 1.03 us | 0.78 us (ff_cold), 1.32 us (ss_hot) |
| SHAPED's gain, 0.06, 0.2 and 0.6 pC, from its baseline | 0.80 to 1.20 mV/fC | 0.988 to 0.992 mV/fC | 0.886 (ss_hot), 1.115 (ff_cold) |
| SHAPED's gain at 0.6 pC over that at 0.06 pC | 0.99 to 1.01 | 0.996 | 0.992 (ff_cold) |
| Tail 10 to 30 us after the charge, over the peak, 0.06 and 0.6 pC, both ranges | 1 % or less | 0.08 % | 0.39 % (ss_hot) |
| Tail at 0.06 pC, 20 mismatch samples at tt | 3 % or less | 0.13 to 5.38 %, not met | |
| Second 0.06 pC pulse 10 us after the first, from the quiescent baseline, over the first | 0.98 to 1.02 | 1.000 | 1.001 (ss_hot) |
| Phase margin of A1 and of A2 | 50 deg or more | 79, 99 deg | 76, 94 deg (ff_cold) |

SHAPED is back within 0.26 % of its peak 8 us after 0.6 pC at tt, 1.1 % at ss_cold and 1.7 % at ss_hot, where res
and cap high lengthen both time constants (shaped bench, no row). In the quarter range SHAPED's gain is 0.247 to
0.248 mV/fC at tt. With mismatch the pole-zero cancellation degrades: Rf is one W 2 / L 2 device
and Rpz two, in weak inversion, where a threshold mismatch of a few millivolts moves the conductance by tens of
percent, so one part in twenty keeps a tail above 3 % of its peak (doc/notes/shaper-tail-mismatch.md).

### Noise

The ENC at SHAPED is an estimate: the output noise of a .noise analysis from 1 kHz to 100 MHz, divided by the gain
measured in the same deck at 0.06 pC. It includes the kit's poly resistors (Rs, R2i, R2f, RO), which the combined
models make noisy. It is 1306 e at tt, 1187 e at ss_cold, 1492 e at ss_hot and 1094 e at ff_cold (shapednoise
bench), against 2000 e for the row. The aim is 1000 e. The plan's estimate of about 1400 e at tt counted each
pole's kT/C noise (Rs about 800 e with Cs of four plates, R2i and R2f about 560 e with C2f of four plates, A2 and
Rpz about 220 e each) and the CSA's share through an ideal shaper (946 e, of which the bias chain carried 62 %).
The bias chain's repair took the CSA's share through an ideal 1 us CR-RC from 948 to 599 e at tt and from 987 to
669 e at ss_hot (scratch deck on the flat extraction, doc/notes/bias-reference-noise.md). The largest parts at tt,
grouped by block and device:

| Part | ENC at tt |
|---|---|
| Rs | 872 e |
| R2i | 485 e |
| the buffer's input pairs | 381 e |
| A2 | 364 e |
| A1 | 361 e |
| the buffer's other devices, its tail gate filter among them | 335 e |
| Rf | 213 e |
| R2f | 193 e |
| RO | 176 e |
| Rpz | 152 e |
| the bias chain | 115 e |
| VCM and its filter | 114 e |
| the CSA's input pair | 99 e |

The next noise work starts from Rs and R2i, whose kT/C share falls only with more capacitance in Cs and C2f, at
the cost of area and, for Cs, of the ratio Cd / Cs that sets A1's swing.

### Peak detector

An OTA with an lvt PMOS pair compares SHAPED with PEAK and feeds its output current into an NMOS diode, which a
one-way sink mirrors onto the 2 pF hold capacitor. PEAK's follower, also with an lvt PMOS pair, closes the loop,
so its offset sits inside it. While SHAPED falls the sink pulls the hold capacitor down with it; when SHAPED
turns, the sink stops and PEAK holds the lowest level. PD_RST high switches a 2 uA pull-up onto the hold
capacitor and three quarters of it into the sink's diode, so the loop follows SHAPED with the OTA supplying the
rest. When PD_RST falls the sink brings the hold capacitor to the level where the OTA's current is zero, which is
where a peak is held, and the reset level and the held level share the same offsets. While armed with no
charge, PEAK keeps falling slowly. Read its reset level 1 us after PD_RST falls, not later. A charge whose step is
smaller than PEAK's drift since then leaves PEAK where the drift put it.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| PEAK's step over SHAPED's step, 0.06, 0.2, 0.6 pC and code 15, charge 1 us after PD_RST falls | 0.98 to 1.02 | 0.982 to 0.998 | 0.982 (tt) |
| The same, 10 mismatch samples at tt | 0.98 to 1.02 | 0.9797 to 0.9987, not met | |
| PEAK's droop over 20 us of hold | 2 mV or less | 0.02 mV | 0.17 mV (ss_hot) |
| PEAK within 2 mV of its reset level after PD_RST rises | 2 us or less | 0.98 us | 1.14 us (ss_cold) |
| Phase margin of the loop armed, SHAPED at 0.95, 0.3 and 0.17 V | 50 deg or more | 61 deg | 59 deg (ss_cold) |
| Phase margin of the loop in reset, same levels | 50 deg or more | 64 deg | 62 deg (ff_cold) |
| Test mode at PEAK, codes 1 to 15 against code/15 of code 15 | within 5 % | -1.40 to +0.33 % | -1.40 % (tt) |
| Frontend idle power, detector armed | 3.5 mW or less | 2.80 mW | |
| Start-up: SHAPED within 10 mV of its settled level and PEAK within 2 mV of its reset level | 10 ms or less | 3.0 ms | 3.8 ms (ss_hot) |

The peak bench puts every charge 1 us after PD_RST falls and reads the step from PEAK's level 0.1 us before
it. With the charge 3 us after PD_RST falls, read the same way from PEAK's level just before it, the held-step
row fails at tt and ss_hot, because PEAK has drifted down in the meantime (the peak bench's circuit with the
wait changed, run outside CI). The loop margins come from the detector alone with SHAPED driven from a source
(peakloop bench), because the loop closes inside the cell. Every held step reads about 1 mV short, which is
1.8 % of the 0.06 pC step, and a part whose OTA carries a small share of the reset balance reads shorter still
(doc/notes/peak-ratio-mismatch.md). In test mode the falling INJ edge's pulse, which lifts SHAPED above VCM,
moves PEAK by 0.16 mV at most between cycles 10 and 29 (fronttest bench, every corner).

### Reset timing in test mode

The sequencer drives PD_RST in test mode, registered on the clock. It is high for the first two cycles of the
sequence, which is enough for a held full-scale level to reset, low one cycle before code 1's rising INJ edge,
and high in cycles 31 to 38 of each code's 40. PEAK therefore holds each code's pulse from about cycle 2 to cycle
30, and the falling INJ edge in cycle 20 gives a pulse of the other sign, which the detector ignores. The
test-mode bench at PEAK reads each code's step from PEAK's level just before the rising INJ edge to its level 10
us later. Outside test mode PD_RST follows PD_RST_IN with no clock.

| Event | Clock cycle |
|---|---|
| PD_RST high | from the second rising clock edge after TEST_EN rises, for two cycles |
| INJ = k rises | cycle 0 of code k |
| PD_RST high | cycles 31 to 38 of code k |
| PD_RST low, detector armed | cycle 39 of code k, one cycle before INJ = k + 1 |

![SHAPED and PEAK at 0.06, 0.2 and 0.6 pC](datasheet_shaped.png)

![PEAK through test-mode code 8](datasheet_peak_code.png)

## Behavioural model

model/aegcsa_channel.va is a continuous-time Verilog-A model of the channel for OpenVAF, with the ports of the
channel less IREF. Its default parameters are the fit at tt. The model bench refits it at each corner from runs of
each block alone and compares it with the transistors on the pulse bench (model rise error above). The equations,
parameters and limits of the model are described in model/README.md. It makes no noise.

## Layout

The channel is one drawn macro of 128 x 130 um (0.0166 mm2). layout/aegcsa_channel.tcl places the five drawn
blocks and joins them with short straight wires, and `make layout` writes its .mag, GDS and LEF (CLASS BLOCK,
pins and one obstruction a layer). Its configuration, signoff/aegcsa_channel.toml, checks DRC and LVS of the
whole, the LEF, and the gain at 0.6 pC on one flat extraction at every corner. IN runs as one metal4 bus between
the two rows of blocks, with VSS on one side and VDD on the other, and every block drops straight onto it; OUT
is a short metal3 bridge from the feedback's plates to the Miller capacitor, and FAR leaves by an 8 um wide
metal3 wire. VDD and VSS run as rails that every block taps. rtl/aegcsa_channel.v gives the macro's ports,
supplies included, for chip-level netlists.

| Edge | Pins (metal) |
|---|---|
| West | INJ0 to INJ3 (metal2), IN (metal4), FAR (metal3) |
| South | IREF, BUF_EN (metal3) |
| North | OUT, VDD (metal3), VRF, VCM, IBSH, IBPK (metal4) |
| East | VSS (metal3), GAIN_LO (metal2) |

The parasitic capacitance that Magic extracts on IN, read from the flat extraction of the aegcsa_channel
configuration and compared with the five blocks' own extractions summed (coupling only; the devices' own
capacitances, such as the MIM plates, junctions and gates, are not in these figures):

| IN to | Flat macro | Blocks alone | Top-level wiring | What it costs |
|---|---|---|---|---|
| ground (VSS) | 30.2 fF | 20.2 fF | +10.0 fF | adds to IN's capacitance, which the bootstrap does not remove; with the rest of the wiring it slows the rise at tt from 11.40 to 11.46 ns |
| OUT | 39.8 fF | 39.7 fF | +0.05 fF | adds to Cf, so Cf was sized with it; the top level's share lowers the gain by 0.005 % |
| FAR | 10.5 fF | 10.5 fF | +0.07 fF | adds to the buffer's feed-forward capacitance; FAR follows IN, so it draws little charge |
| INJ0 to INJ3 pins | 0 | 0 | 0 | none: the injected charge is that of the array alone |
| X2 | 14.4 fF | 14.2 fF | +0.25 fF | adds to Cf with GAIN_LO low (about 0.03 % of gain for the top level's share) |
| VDD | 2.9 fF | 1.8 fF | +1.1 fF | couples a supply step into IN, 0.06 fC for a 20 mV step |

Every block is also drawn by one Magic Tcl script in layout/ and passes DRC (Magic's full rules and the kit's
KLayout deck) and LVS in its own signoff configuration, with one row on that block alone at the four corners.
The CI run gives SIGNOFF PASS for all six configurations.

| Block | Area | Own row | tt | Worst (corner) |
|---|---|---|---|---|
| aegcsa_amp | 1748 um2 | unity-gain frequency with its channel loads, 45 MHz or more | 188 MHz | 167 MHz (ss_hot) |
| aegcsa_buffer | 1890 um2 | one minus the buffer gain at 10 MHz with the detector on FAR, 5 % or less | 4.19 % | 4.65 % (ss_hot) |
| aegcsa_feedback | 2698 um2 | extracted IN to OUT capacitance with GAIN_LO low over a kit MIM of 21.25 um square, 0.99 to 1.01 | 0.9998 | 0.9930 (ss_hot), 1.0076 (ff_cold) |
| | | the same with GAIN_LO high over that with it low, 3.96 to 4.04 | 4.0007 | 3.9969 (ss_cold) |
| aegcsa_bias | 3772 um2 | VCM with the amp's and buffer's bias diodes as loads, 0.85 to 1.05 V | 0.959 V | 0.911 V (ss_cold), 1.007 V (ff_cold) |
| aegcsa_inject | 2180 um2 | charge of bit 3 over eight times that of bit 0, 0.99 to 1.01 | 0.9980 | 0.9977 (ff_cold) |

The input pairs of the amplifier and of both halves of the buffer are common-centroid ABBA rows with a dummy at
each end and a guard ring. The amplifier's second sink M8 sits beside M7 with its lvt switch M9 between its
drains and OUT. Cf and the three plates of the quarter range form a 2 x 2 array of 20.62 um MIM plates with the
same neighbours each, every bottom plate on OUT. Extraction adds about 40 fF between a plate's own terminals and
14 fF from X2 to IN across the stripes of the switch S, which sits beside IN, so the extracted IN to OUT
capacitance is 0.916 pF at tt with GAIN_LO low. The 14 fF count in the default range only, so a 52 fF metal comb
from X2 to OUT, drawn in the layout and not in the schematic, brings the ratio of the two ranges back to four. In the bias
block the reference diode sits between the two output mirrors with a dummy at each end, the kit's poly resistors
are drawn as its generator draws them, VCM's 44 um MIM has its bottom plate on VSS, and every replica and filter
device is drawn on its own. The injection array is a 7 x 5 grid of 3.01 um MIM units. The 15 active units fill
the inner 5 x 3, each bit symmetric about bit 0 at the centre, and the ring of 20 dummies has both plates on VSS,
so they add nothing to IN. Magic adds about 1.9 fF to each unit in the array, so the unit was sized from its
extracted charge: 21.8 fF x VDD, and 0.589 pC for code 15 at 1.8 V (inject bench, tt). The drawn blocks add up to
12288 um2. The sequencer's reference implementation is 60 x 60 um on sky130_fd_sc_hd
(flow/).

![aegcsa_channel](aegcsa_channel_layout.png)
![aegcsa_amp](aegcsa_amp_layout.png)
![aegcsa_buffer](aegcsa_buffer_layout.png)
![aegcsa_feedback](aegcsa_feedback_layout.png)
![aegcsa_bias](aegcsa_bias_layout.png)
![aegcsa_inject](aegcsa_inject_layout.png)

## Curves

Each curve is at tt, made by `make datasheet-plots` on the drawn macro as one flat extraction (capacitance only).
The loop gains come from the loop bench, which breaks both loops inside the channel and so joins the five blocks'
own extractions as the hand-written top does.

![Pulse response at 0.06, 0.2 and 0.6 pC, bootstrap on and off, and at 0.24, 0.8 and 2.4 pC in the quarter range](datasheet_pulse.png)

![Loop gains of the CSA loop, bootstrap on and off and in the quarter range, and of the buffer loop](datasheet_loops.png)

![Output noise density, bootstrap on and off](datasheet_noise.png)
