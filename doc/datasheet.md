# aegcsa charge-sensitive preamplifier channel

aegcsa is one channel of a charge-sensitive preamplifier (CSA) for a scintillator or silicon radiation detector,
delivered as hard IP on the SKY130 1.8 V devices. Charge from the detector's near electrode is integrated on a
0.916 pF feedback capacitor, so OUT steps down by about 1 mV/fC. A unity-gain buffer copies the CSA input onto
the detector's far electrode through the coupling capacitor, and the 10 pF detector seen by the CSA shrinks by one
minus the buffer gain. With a 10 pF detector the channel rises in 11.3 ns at the typical corner, against 43 ns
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

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDD | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Reference current IREF | 10 uA |
| Detector | 10 pF, biased through 10 MOhm, far electrode coupled to FAR by 100 pF |
| Load on OUT | 2 pF |
| Stray capacitance at FAR | small against 1 pF (see Stray capacitance at FAR) |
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
| Charge gain, 0.06 to 0.6 pC, bootstrap on | 0.85 to 1.15 mV/fC | 0.988 to 0.989 mV/fC | 0.883 (ss_cold), 1.114 (ff_cold) | extracted |
| Charge gain with mismatch | 0.85 to 1.15 mV/fC | 0.987 to 0.990 mV/fC | | extracted |
| Rise time 10-90 %, 0.6 pC as 300 uA for 2 ns | 25 ns or less | 11.46 ns | 13.91 ns (ss_hot) | extracted |
| Rise time, bootstrap on over off | 0.5 or less | 0.265 | 0.292 (ss_cold) | extracted |
| ENC estimate, 10 kHz to 100 MHz, bootstrap on | 8000 e rms or less | 2651 e | 2957 e (ss_hot) | extracted |
| Phase margin, CSA loop, bootstrap on | 50 deg or more | 109 deg | 104 deg (ss_cold) | extracted |
| Phase margin, CSA loop, bootstrap off | 50 deg or more | 101 deg | 100 deg (ff_cold) | extracted |
| Phase margin, buffer loop, enabled and disabled | 50 deg or more | 96 deg | 93 deg (ff_cold) | extracted |
| Test-mode peak error, codes 1 to 15 | within 5 % | 0.32 % | 0.62 % (ff_cold) | extracted, with the RTL |
| Test-mode peak error with mismatch | within 5 % | 0.01 to 0.58 % | | extracted, with the RTL |
| DONE after the rising TEST_EN | 600 to 605 us | 602.25 us | 602.25 us | extracted, with the RTL |
| Supply power, idle, bootstrap on | 6 mW or less | 2.30 mW | | extracted |
| Start-up to OUT within 10 mV of IN | 10 ms or less | 3.07 ms | 3.99 ms (ss_hot) | extracted |
| Model rise error against the transistors | within 15 % | +1.2 % | +3.7 % (ff_cold) | model against extracted |
| Sequencer bench, failed checks | 0 | 0 of 144 | | RTL with the model |
| Sequencer reset test, unknown outputs | 0 | 0 | | RTL in Icarus |
| Sequencer setup slack, slow and fast, 5 % derate | 0 ns or more | 797.8 ns | | routed sequencer |
| Sequencer hold slack, slow and fast, 5 % derate | 0 ns or more | 0.21 ns (fast) | | routed sequencer |
| Sequencer routing and antenna violations | 0 | 0 and 0 | | routed sequencer |

The two stretch rows are met at every corner in the same run.

| Stretch row | Goal | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Rise time 10-90 % | 15 ns or less | 11.46 ns | 13.91 ns (ss_hot) | extracted |
| ENC estimate | 5000 e rms or less | 2651 e | 2957 e (ss_hot) | extracted |

The ENC is an estimate: the output noise of a .noise analysis from 10 kHz to 100 MHz, divided by the charge gain
measured in the same deck, with no shaper. It includes the thermal noise of the kit's poly resistors (the
amplifier's nulling resistor and the bias block's resistors), which the combined models used by the benches make
noisy. `make noise-poly`, outside CI, reruns the noise bench with plain resistors of the same values in their
place and with those resistors silent: the poly resistors add a few electrons to the ENC
(doc/records/noise_poly.csv, run before the gain range was added). The ENC at tt fell from 2803 to 2654 e (before the macro was drawn) when
the amplifier gained its second sink leg: with GAIN_LO low the leg is off, but its devices lower the output noise
density above a few MHz (46.1 against 41.6 nV/rtHz at 31.6 MHz, doc/plots/noise_spectrum.sp at tt on the
extracted blocks, amplifier before and after, run outside CI), where the amplifier's unity-gain frequency also
moved from 180 to 188 MHz. The same run holds the design's own rows.

| Design row | Limit | tt | Worst (corner) | Source |
|---|---|---|---|---|
| Overshoot of the enabled CSA loop at 0.06 pC | 2 % or less | 0.21 % | 0.34 % (ff_cold) | extracted |
| One minus the buffer gain at the CSA crossover | 5 % or less | 2.95 % | 3.42 % (ss_hot) | extracted |
| FAR's move after each change of BUF_EN | 100 mV or less | 36 mV | 40 mV (ss_hot) | extracted |
| OUT within 10 mV of IN after each change of BUF_EN | 100 us or less | 13.4 us | 18.8 us (ss_hot) | extracted |
| Return after 0.6 pC to within 10 mV of the baseline | 250 us or less | 104 us | 127 us (ss_hot) | extracted |
| Charge of code 15 into IN held at VCM, tt only | 0.5723 to 0.6077 pC | 0.589 pC | | extracted |
| Rise time of the model fitted at the corner | 25 ns or less | 11.59 ns | 13.81 ns (ss_hot) | model |
| Second 0.6 pC pulse 50 us after the first, gain over the first's | 0.98 to 1.02 | 0.996 | 0.993 (ss_hot) | extracted |
| OUT's largest move within 30 us of a 20 mV step on VDD | 10 mV or less | 8.59 mV | 9.21 mV (ff_cold) | extracted |
| Quarter range: gain, 0.24 to 2.4 pC | 0.2125 to 0.2875 mV/fC | 0.2483 to 0.2487 mV/fC | 0.2215 (ss_cold), 0.2801 (ff_cold) | extracted |
| Quarter range: gain with GAIN_LO low over high, 0.6 pC | 3.92 to 4.08 | 3.981 | 3.976 (ff_cold), 3.988 (ss_cold) | extracted |
| Quarter range: rise time 10-90 %, 2.4 pC as 1.2 mA for 2 ns | 25 ns or less | 10.24 ns | 11.86 ns (ss_hot) | extracted |
| Quarter range: phase margin, CSA loop, bootstrap on | 50 deg or more | 107 deg | 72 deg (ss_cold) | extracted |
| Quarter range: phase margin, CSA loop, bootstrap off | 50 deg or more | 115 deg | 113 deg (ff_cold) | extracted |
| Quarter range: overshoot at 0.24 and at 2.4 pC | 2 % or less | 0.54, 0.72 % | 0.67, 0.89 % (ff_cold) | extracted |
| Quarter range: OUT within 10 mV of IN after each change of GAIN_LO | 100 us or less | 0.04 us | 7.1 us (ss_cold) | extracted |
| Quarter range: model rise error against the transistors, 2.4 pC | within 15 % | +1.3 % | +2.7 % (ff_cold) | model against extracted |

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
Change GAIN_LO only while the channel is idle. OUT is back within 10 mV of IN within 7.2 us of a change at every
corner.

The range bench drives the pulse bench's detector with 0.24, 0.8 and 2.4 pC (2.4 pC as 1.2 mA for 2 ns),
bootstrap on, and the loop and noise benches repeat their runs with GAIN_LO high (full sign-off run, every block
extracted). The rows are the project's own, at every corner. The ENC in this range is an estimate and no row
holds it. The overshoot is read as the loop bench reads its own: the peak over the settled level on a line
through the output 200 and 400 ns after the edge.

| Corner | Gain, 0.24 to 2.4 pC | Ratio of the ranges at 0.6 pC | Rise at 2.4 pC | Overshoot at 0.24, 2.4 pC | Phase margin, on and off | Settle after a change | ENC |
|---|---|---|---|---|---|---|---|
| tt | 0.2483 to 0.2487 mV/fC | 3.981 | 10.24 ns | 0.54, 0.72 % | 107, 115 deg | 0.04 us | 4654 e |
| ss_cold | 0.2215 to 0.2220 mV/fC | 3.988 | 9.27 ns | 0.27, 0.44 % | 72, 129 deg | 7.1 us | 4195 e |
| ss_hot | 0.2217 to 0.2222 mV/fC | 3.985 | 11.86 ns | 0.42, 0.58 % | 108, 117 deg | 3.3 us | 5834 e |
| ff_cold | 0.2797 to 0.2801 mV/fC | 3.976 | 8.82 ns | 0.67, 0.89 % | 105, 113 deg | 0.40 us | 3563 e |

The second sink adds 0.50 mA, so the channel draws 3.21 mW idle with GAIN_LO high (power bench, tt). The test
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
| tt | 17.0 us | 104 us | 4.9 nA | 8.2 kHz |
| ss_cold | 17.8 us | 114 us | 4.5 nA | 7.5 kHz |
| ss_hot | 21.5 us | 127 us | 4.1 nA | 6.9 kHz |
| ff_cold | 13.3 us | 84 us | 5.9 nA | 9.8 kHz |

## Pile-up

A second pulse that comes before OUT has returned is read from a baseline that is still below the quiescent
level, so its step runs towards OUT's lower rail. The pileup bench sends 0.6 pC and a second 0.6 pC 30 us or 50 us
later, and gives the second pulse's gain, read from the baseline just before its own edge, over that of the first
(CI run, extracted). At 30 us OUT has come back by only about a third and the second pulse reads up to 8 % low.
From 50 us on it reads within 1 %, which the row above holds within 2 % at every corner.

| Corner | Gain of the first pulse | Second at 30 us, over the first | Second at 50 us, over the first |
|---|---|---|---|
| tt | 0.989 mV/fC | 0.949 | 0.996 |
| ss_cold | 0.884 mV/fC | 0.982 | 0.998 |
| ss_hot | 0.884 mV/fC | 0.964 | 0.993 |
| ff_cold | 1.113 mV/fC | 0.923 | 0.998 |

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
| tt | -8.59 mV | -12.4 dB | -7.3 dB | -23.2 dB | -45.2 dB |
| ss_cold | -7.98 mV | -12.6 dB | -8.0 dB | -23.7 dB | -46.3 dB |
| ss_hot | -8.05 mV | -11.8 dB | -7.9 dB | -26.2 dB | -46.1 dB |
| ff_cold | -9.21 mV | -12.7 dB | -6.8 dB | -20.0 dB | -44.2 dB |

## Detector capacitance

The rise grows with the detector capacitance much more slowly with the bootstrap on, and the gain falls as
100/(100 + Cdet) of the charge reaches Cf. Transistor points at 1, 10 and 30 pF lie beside the model's curves
(tt, `make model-cdet`, doc/records/model_cdet.csv, the drawn macro as one flat extraction).

| Detector | Rise, on | Rise, off | Gain, on | Source |
|---|---|---|---|---|
| 1 pF | 7.01 ns | 11.38 ns | 1.074 mV/fC | extracted |
| 10 pF | 11.46 ns | 43.17 ns | 0.989 mV/fC | extracted |
| 30 pF | 22.47 ns | 95.40 ns | 0.833 mV/fC | extracted |

With the bootstrap on, the rise stays below 25 ns up to 30 pF, but above about 27 pF the gain at tt falls
below 0.85 mV/fC (model, 0.867 mV/fC at 25 pF and 0.833 at 30 pF).

![Rise time against detector capacitance](datasheet_rise_cdet.png)

## Stray capacitance at FAR

The buffer restores FAR through its transconductance, and board capacitance at FAR is not bootstrapped. It slows
the rise and makes the enabled loop ring, so the peak overshoots the settled step. The settled gain does not
move. Keep FAR's stray well below 1 pF where the peak is read as the charge.

| Stray at FAR | Rise 10-90 % | Overshoot |
|---|---|---|
| none | 11.5 ns | 0.3 % |
| 2 pF | 11.8 ns | 3.0 % |
| 5 pF | 14.2 ns | 8.3 % |
| 10 pF | 17.5 ns | 12.4 % |
| 20 pF | 21.8 ns | 14.7 % |

These figures are from doc/plots/far_stray.sp at tt, run by `make datasheet-plots` on the drawn macro as one
flat extraction (doc/records/far_stray.md).

## Test mode

On a rising TEST_EN the sequencer steps the code from 1 to 15. Each code is held on INJ[3:0] for 20 clock cycles
and cleared for 20 more, and then DONE rises. Only the bits of the current code move, so every rising edge
injects k x 21.8 fF x VDD into IN and steps OUT down by about k x 43 mV at 1.8 V. The falling edge lifts OUT by the
same step, from wherever Rf's return has brought it. The peak of each response is read from the baseline just
before its rising edge, and the code's peak is compared with k/15 of code 15's.

| Event | Clock cycle |
|---|---|
| TEST_EN rises | 0 (asynchronous) |
| INJ = 1 | third rising clock edge after TEST_EN rises (2 to 3 cycles later) |
| INJ = k | 40 (k - 1) cycles after INJ = 1, for 20 cycles |
| DONE rises | 600 cycles after INJ = 1 |
| INJ and DONE clear | third rising clock edge after TEST_EN falls |

At 1 MHz DONE comes 602 to 603 us after TEST_EN rises (602.25 us in the test-mode bench). TEST_EN passes a
two-flop synchroniser on both edges, so INJ and DONE move only on clock edges, and a low of TEST_EN that spans
no rising clock edge may be missed. A new sequence needs a synchronised low and then a high. RST_N clears the
synchroniser, so a TEST_EN that is already high when RST_N is released starts a sequence. A low RST_N in the
middle of a code clears INJ at once.

![Test sequence](datasheet_testmode.png)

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
