# aegcsa

aegcsa is one channel of a charge-sensitive preamplifier for a scintillator or silicon radiation detector, built as
hard IP on the SKY130 1.8 V devices for a supply of 1.71 to 1.89 V and -40 to 85 C. A unity-gain buffer copies the
amplifier input onto the detector's far electrode, so the 10 pF detector seen by the amplifier shrinks by one minus
the buffer gain. This bootstrapping follows *Integrated Circuit Design for Radiation Sensing and Hardening*
(I. Kwon, 2015), chapter 3, and gives a 10-90 % rise of 11.4 ns at 10 pF where the plain amplifier takes 42 ns
(pulse bench at tt, every block extracted). A static pin GAIN_LO selects a second range of a quarter of the gain
for charges of 0.24 to 2.4 pC, beyond the specification. A 4-bit injection array and a SystemVerilog sequencer give
the production tester a charge-injection test mode. Beyond the specification too, aegcsa_frontend adds the next
stage around the drawn channel: a CR-RC shaper of 1 us with pole-zero cancellation, and a peak detector that holds
each pulse's amplitude for an ADC, reset by the sequencer in test mode. The shaper and the peak detector are
schematics; nothing of them is drawn yet.

```
                                  aegcsa_channel
                           +-- aegcsa_feedback: Cf 0.916 pF || Rf 10 MOhm --+
                           |   with GAIN_LO high, S adds 3 Cf || Rf / 3      |
   detector (bench)        |                                                  |
  F --+-- 10 pF --+        |                                                  |
      +-- I(t) -->+-- IN --+--> [-] aegcsa_amp -------------------------------+-- OUT --- 2 pF
      |                    |    [+] VCM
      |                    +--> aegcsa_buffer (IN, or VCM when BUF_EN is low) --+
      +-- 10 MOhm -- VDET                                                       |
      +-- 100 pF ---------------------------------------------------- FAR <-----+

  INJ[3:0] --> aegcsa_inject (15 x 21.8 fF, two inverters a bit) --> IN
  IREF --> aegcsa_bias (cascoded mirrors, VCM, Rf gate) --> every block, and VCM, VRF, IBSH, IBPK to the next stage
  CLK, RST_N, TEST_EN, PD_RST_IN --> aegcsa_sequencer --> INJ[3:0], DONE, PD_RST

                                  aegcsa_frontend, the channel and the next stage
  OUT --+-- Cd (2 plates equal to Cf) --+-- VG --[-] A1 --+-- R2i --+-- VI --[-] A2 -- RO --+-- SHAPED
        +-- Rpz (2 devices equal to Rf) +       [+] VCM   |         +-- R2f || C2f --+        +-- CO
                                        +-- Cs || Rs -----+              [+] VCM
  SHAPED --> aegcsa_peak (OTA, one-way NMOS sink onto Ch, follower) --> PEAK --- 2 pF;  PD_RST high resets it
```

Charge pushed into IN steps OUT down by about 1 mV/fC. Only 100/110 of the detector charge reaches Cf, because the
rest stays on the detector in series with its coupling capacitor, so Cf is 0.916 pF instead of 1 pF. Cf is one MIM
plate of 20.62 um square, 0.864 pF at tt. Extraction adds about 40 fF between its own terminals and 14 fF through
the range switch S, so the drawn feedback block extracts at 0.916 pF with GAIN_LO low. With GAIN_LO high, S joins
three more plates equal to Cf and three more devices equal to Rf, so the gain is a quarter while Rf Cf stays the
same, and the ratio of the two gains is a ratio of matched plates.

The channel is delivered as one drawn macro, layout/aegcsa_channel.tcl, 128 x 130 um (0.0166 mm2), which places
the five drawn blocks and joins them with short straight wires. `make layout` writes its .mag, GDS and LEF
(CLASS BLOCK) in build/layout, and rtl/aegcsa_channel.v gives its ports, supplies included, for chip-level
netlists. IN runs as one metal4 bus between the two rows of blocks, with VSS on one side and VDD on the other.

| Edge | Pins (metal) |
|---|---|
| West | INJ0 to INJ3 (metal2), IN (metal4), FAR (metal3, 8 um wide) |
| South | IREF, BUF_EN (metal3) |
| North | OUT, VDD (metal3), VRF, VCM, IBSH, IBPK (metal4) |
| East | VSS (metal3), GAIN_LO (metal2) |

![aegcsa_channel](doc/aegcsa_channel_layout.png)

## Results

The datasheet, doc/datasheet.md, gives the ports, operating conditions, test-mode timing, rate limit and curves.

Every figure below is from `signoff run signoff/aegcsa.toml` in the full sign-off run (`make signoff`, which `make
test` runs in CI). Every deck that instantiates the channel simulates one flat extraction of the drawn macro
(capacitance only), top-level wiring included. Three runs take blocks on their own and use each leaf's own
extraction instead: the loop bench, which breaks the CSA loop between the amplifier and OUT and the buffer loop
between the buffer and FAR, both inside the macro; the inject bench, which holds IN of the array alone at VCM;
and the model's block runs. signoff reports every row of the channel as met on extracted netlists. The benches of
the next stage simulate the same flat extraction with the shaper and the peak detector beside it as schematics,
so their rows are met on the schematic (Next stage, below). The typical corner is tt at 1.8 V and 27 C. The worst
corner is taken over tt, ss_cold, ss_hot and ff_cold, with 20 mismatch samples of the pulse bench and 10 of the
test-mode bench at tt.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| Charge gain, 0.06 to 0.6 pC | 0.85 to 1.15 mV/fC | 0.987 to 0.988 | 0.882 (ss_cold), 1.113 (ff_cold) |
| Charge gain with mismatch | 0.85 to 1.15 mV/fC | 0.986 to 0.989 | |
| Rise time 10-90 %, 0.6 pC | 25 ns or less (stretch 15 ns) | 11.4 ns | 13.9 ns (ss_hot) |
| Rise time, bootstrap on over off | 0.5 or less | 0.269 | 0.297 (ss_cold) |
| ENC estimate, 10 kHz to 100 MHz | 8000 e or less (stretch 5000 e) | 2294 e | 2630 e (ss_hot) |
| Phase margin, csa loop, bootstrap on | 50 deg or more | 110 deg | 99 deg (ss_cold) |
| Phase margin, csa loop, bootstrap off | 50 deg or more | 101 deg | 100 deg (ff_cold) |
| Phase margin, buffer loop, enabled and disabled | 50 deg or more | 96 deg | 92 deg (ff_cold) |
| Test-mode peak error, codes 1 to 15 | within 5 % | 0.28 % | 0.65 % (ff_cold) |
| Test-mode peak error with mismatch | within 5 % | 0.48 % | |
| DONE after rising TEST_EN | 600 to 605 us | 604.25 us | 604.25 us |
| Supply power, idle | 6 mW or less | 2.39 mW | |
| Start-up to OUT within 10 mV of IN | 10 ms or less | 2.8 ms | 3.5 ms (ss_hot) |
| Model rise error against the transistors | within 15 % | +0.5 % | +2.7 % (ff_cold) |
| Sequencer bench, failed checks of 175 | 0 | 0 | |
| Sequencer reset test in Icarus, unknown outputs | 0 | 0 | |
| Sequencer flow, worst setup and hold slack | 0 ns or more | 598.3 ns, 0.21 ns | |
| Sequencer flow, routing and antenna violations | 0 | 0, 0 | |

The project adds rows of its own, from the design review, at every corner unless stated.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| Overshoot of the enabled loop at 0.06 pC | 2 % or less | 0.19 % | 0.25 % (ff_cold) |
| One minus the buffer gain at the csa crossover | 5 % or less | 2.73 % | 3.17 % (ss_hot) |
| FAR's move after each change of BUF_EN | 100 mV or less | 44 mV | 63 mV (ss_hot) |
| OUT within 10 mV of IN after each change of BUF_EN | 100 us or less | 11.9 us | 16.2 us (ss_hot) |
| Charge of code 15 into IN held at VCM, tt only | 0.5723 to 0.6077 pC | 0.589 pC | |
| Return after 0.6 pC to within 10 mV of the baseline | 250 us or less | 94 us | 114 us (ss_hot) |
| Rise time of the Verilog-A model fitted at the corner | 25 ns or less | 11.5 ns | 13.7 ns (ss_hot) |
| Second 0.6 pC pulse 50 us after the first, gain over the first's | 0.98 to 1.02 | 0.998 | 0.996 (ss_hot) |
| OUT's largest move within 30 us of a 20 mV step on VDD | 10 mV or less | 8.6 mV | 9.2 mV (ff_cold) |
| Quarter range: gain, 0.24 to 2.4 pC | 0.2125 to 0.2875 mV/fC | 0.2481 to 0.2486 | 0.2214 (ss_cold), 0.2799 (ff_cold) |
| Quarter range: gain with GAIN_LO low over high, 0.6 pC | 3.92 to 4.08 | 3.979 | 3.973 (ff_cold), 3.986 (ss_cold) |
| Quarter range: rise time 10-90 %, 2.4 pC | 25 ns or less | 10.1 ns | 11.8 ns (ss_hot) |
| Quarter range: phase margin, csa loop, bootstrap on | 50 deg or more | 106 deg | 69 deg (ss_cold) |
| Quarter range: phase margin, csa loop, bootstrap off | 50 deg or more | 116 deg | 114 deg (ff_cold) |
| Quarter range: overshoot at 0.24 and at 2.4 pC | 2 % or less | 0.67 % | 0.82 % (ff_cold) |
| Quarter range: OUT within 10 mV of IN after each change of GAIN_LO | 100 us or less | 0.58 us | 6.9 us (ss_cold) |
| Quarter range: model rise error against the transistors, 2.4 pC | within 15 % | +0.8 % | +2.1 % (ss_cold) |

The model rows compare the Verilog-A channel, refitted at each corner from runs of each block alone, with the
transistors on the pulse bench (model/README.md). The sequencer's bench drives the model through d_cosim and
runs its cycle cases in Verilator, and its flow is the stock OpenROAD flow on sky130_fd_sc_hd at the kit's slow
and fast Liberty corners (flow/).

### Rate limit

Rf runs in weak inversion, so it is a 10 MOhm resistor only for small steps. A full-scale step returns at Rf's
current limit of a few nA, and the near electrode is DC-coupled to IN, so the same limit bounds the detector's
mean current. The table gives the time until OUT is back within 10 mV of its baseline, and the mean detector
current at which OUT's quiescent level has dropped by 0.1 V, which leaves room below it for a 0.6 pC step (rfreturn
bench, same netlists). The pileup bench gives the gain of a second 0.6 pC pulse, read from its own baseline,
over that of the first: 30 us after the first OUT has come back by only a third and the second step runs into
OUT's lower rail, while 50 us after it the gain holds (row above).

| Corner | Return after 0.06 pC | Return after 0.6 pC | Largest mean current | Rate at 0.6 pC | Second pulse at 30 us | at 50 us |
|---|---|---|---|---|---|---|
| tt | 15.4 us | 94 us | 5.4 nA | 9.0 kHz | 0.968 | 0.998 |
| ss_cold | 16.9 us | 109 us | 4.7 nA | 7.9 kHz | 0.984 | 0.998 |
| ss_hot | 19.2 us | 114 us | 4.6 nA | 7.7 kHz | 0.973 | 0.996 |
| ff_cold | 12.4 us | 79 us | 6.3 nA | 10.5 kHz | 0.951 | 0.999 |

### Supply rejection

The supply bench steps VDD by 20 mV with 10 ns edges, channel idle and detector on, and sweeps a small signal on
VDD. The step reaches OUT mostly through the buffer: FAR follows the buffer's supply by about -28 dB and pushes
that into IN through the detector (doc/notes/supply-buffer-rejection.md).

| Corner | OUT's move after the step | VDD to OUT, 10 kHz | 1 MHz | VDD to VCM, 10 kHz | 1 MHz |
|---|---|---|---|---|---|
| tt | -8.58 mV | -12.6 dB | -7.3 dB | -22.4 dB | -44.1 dB |
| ss_cold | -7.97 mV | -12.7 dB | -8.0 dB | -23.3 dB | -45.2 dB |
| ss_hot | -8.02 mV | -12.1 dB | -7.9 dB | -25.2 dB | -45.0 dB |
| ff_cold | -9.19 mV | -12.8 dB | -6.8 dB | -19.5 dB | -43.1 dB |

### Quarter gain range

GAIN_LO high closes the feedback's switch S, which puts three more plates equal to Cf and three more devices equal
to Rf beside them, and enables a second output sink in the amplifier, so that full scale does not slew OUT out on
one sink (design review, case 29). The range bench drives 0.24, 0.8 and 2.4 pC (2.4 pC as 1.2 mA for 2 ns) into
the pulse bench's detector with the bootstrap on; the loop and noise benches repeat their runs with GAIN_LO high.
The ENC in this range is an estimate and no row holds it. The second sink adds 0.52 mA, so the channel draws
3.33 mW idle with GAIN_LO high (power bench, tt).

| Corner | Gain | Ratio at 0.6 pC | Rise at 2.4 pC | Overshoot at 0.24, 2.4 pC | Margin on, off | Settle | ENC |
|---|---|---|---|---|---|---|---|
| tt | 0.2481 to 0.2486 mV/fC | 3.979 | 10.1 ns | 0.51, 0.67 % | 106, 116 deg | 0.58 us | 4216 e |
| ss_cold | 0.2214 to 0.2218 mV/fC | 3.986 | 9.1 ns | 0.23, 0.39 % | 69, 131 deg | 6.9 us | 3749 e |
| ss_hot | 0.2216 to 0.2220 mV/fC | 3.983 | 11.8 ns | 0.39, 0.54 % | 106, 118 deg | 2.2 us | 5307 e |
| ff_cold | 0.2796 to 0.2799 mV/fC | 3.973 | 8.6 ns | 0.63, 0.82 % | 103, 114 deg | 0.44 us | 3177 e |

### Next stage

aegcsa_frontend (spice/aegcsa_frontend.spice) joins the channel, the shaper and the peak detector, with OUT
loaded by the shaper alone and PEAK by 2 pF. The shaper's Cd is two plates each equal to the feedback's extracted
Cf and its Rpz two devices equal to Rf on VRF, so Rpz Cd equals Rf Cf and OUT's tail cancels at any amplitude and
in both gain ranges. A1 and A2 are two-stage amplifiers with lvt NMOS pairs, Rs Cs = R2f C2f = 0.85 us with a
100 ns low-pass after A2, and the peak comes about 1 us after the charge. The peak detector's OTA drives a
one-way NMOS sink onto a 2 pF hold capacitor, its loop is closed from PEAK through the output follower, and PD_RST
high makes it a follower of SHAPED. Every figure below is from the full sign-off run: the channel is its flat
extraction and the shaper and the peak detector are schematics, except the peak detector's loop bench, which
runs the detector alone with SHAPED from a source.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| OUT's gain with the shaper as its only load, 0.06 to 0.6 pC | 0.85 to 1.15 mV/fC | 0.989 to 0.990 | 0.883 (ss_cold), 1.115 (ff_cold) |
| OUT's rise 10-90 %, 0.6 pC, same load | 25 ns or less | 12.1 ns | 14.5 ns (ss_hot) |
| SHAPED's peaking time, from the charge to SHAPED's extreme | 0.7 to 1.4 us | 1.03 us | 0.78 us (ff_cold), 1.32 us (ss_hot) |
| SHAPED's gain, 0.06, 0.2 and 0.6 pC, from its baseline | 0.80 to 1.20 mV/fC | 0.988 to 0.992 | 0.886 (ss_hot), 1.115 (ff_cold) |
| SHAPED's gain at 0.6 pC over that at 0.06 pC | 0.99 to 1.01 | 0.996 | 0.992 (ff_cold) |
| Tail 10 to 30 us after the charge, over the peak, 0.06 and 0.6 pC, both ranges | 1 % or less | 0.08 % | 0.39 % (ss_hot) |
| Tail at 0.06 pC with 20 mismatch samples at tt | 3 % or less | 5.38 %, not met | |
| Second 0.06 pC pulse 10 us after the first, over the first | 0.98 to 1.02 | 1.000 | 1.001 (ss_hot) |
| ENC estimate at SHAPED, 1 kHz to 100 MHz | 2000 e or less | 1306 e | 1492 e (ss_hot) |
| Phase margin of A1 and of A2 | 50 deg or more | 79, 99 deg | 76, 94 deg (ff_cold) |
| PEAK's step over SHAPED's step, 0.06 to 0.6 pC and code 15, charge 1 us after PD_RST falls | 0.98 to 1.02 | 0.982 to 0.998 | 0.982 (tt) |
| The same with 10 mismatch samples at tt | 0.98 to 1.02 | 0.9797, not met | |
| PEAK's droop over 20 us of hold | 2 mV or less | 0.02 mV | 0.17 mV (ss_hot) |
| PEAK within 2 mV of its reset level after PD_RST rises | 2 us or less | 0.98 us | 1.14 us (ss_cold) |
| Phase margin of the peak detector's loop, armed and in reset | 50 deg or more | 61, 64 deg | 59 deg armed (ss_cold) |
| Test mode at PEAK, codes 1 to 15 against code/15 of code 15 | within 5 % | -1.40 to +0.33 % | -1.40 % (tt) |
| Frontend idle power, tt only | 3.5 mW or less | 2.80 mW | |
| Start-up: SHAPED within 10 mV, PEAK within 2 mV of its reset level | 10 ms or less | 3.0 ms | 3.8 ms (ss_hot) |

Two rows with mismatch are not met and stand in signoff/pending, each after three recorded runs. The tail with
mismatch comes from the threshold mismatch of Rf's one W 2 / L 2 device against Rpz's two, which moves their
weak-inversion conductances apart; more units in Rf, which sits in the drawn channel, is the fix that remains (doc/notes/shaper-tail-mismatch.md). The held step at 0.06 pC reads short
on parts whose OTA carries a small share of the reset balance (doc/notes/peak-ratio-mismatch.md). Every other
row of the next stage holds at every corner. While armed with no charge, PEAK keeps falling slowly, so the
held-step row is given for a charge 1 us after PD_RST falls. With the charge 3 us after PD_RST falls, its step
read from PEAK's level just before it, the row fails at tt and ss_hot (the peak bench's circuit with the wait
changed, run outside CI). The ENC at SHAPED includes the kit's poly resistors, which the
combined models make noisy; at tt the largest parts are Rs (872 e), R2i (485 e), the buffer's pair (381 e), A2
(364 e) and A1 (361 e), and the bias chain gives 115 e (shapednoise bench, tt). The datasheet gives the rest.

### Drawn blocks

Every block is drawn by one Magic Tcl script in layout/, and so is the macro that places them. Each has a
configuration of kind analog in signoff/ that checks DRC (Magic's full rules and the kit's KLayout deck), LVS and
one row on that cell alone, at the same four corners; the macro's also checks its LEF. All six end SIGNOFF PASS
in the full sign-off run.

| Block | Area | Own row | tt | Worst (corner) |
|---|---|---|---|---|
| aegcsa_amp | 1748 um2 | unity-gain frequency with its channel loads, 45 MHz or more | 188 MHz | 167 MHz (ss_hot) |
| aegcsa_buffer | 1890 um2 | one minus the buffer gain at 10 MHz with the detector on FAR, 5 % or less | 4.39 % | 4.91 % (ss_cold) |
| aegcsa_feedback | 2698 um2 | extracted IN to OUT capacitance with GAIN_LO low over a kit MIM of 21.25 um square, 0.99 to 1.01 | 0.9998 | 0.9930 (ss_hot), 1.0076 (ff_cold) |
| | | the same with GAIN_LO high over that with it low, 3.96 to 4.04 | 4.0007 | 3.9969 (ss_cold) |
| aegcsa_bias | 3772 um2 | VCM with the bias diodes of the amp, the buffer and the next stage as loads, 0.85 to 1.05 V | 0.959 V | 0.910 V (ss_cold), 1.007 V (ff_cold) |
| aegcsa_inject | 2180 um2 | charge of bit 3 over eight times that of bit 0, 0.99 to 1.01 | 0.9980 | 0.9977 (ff_cold) |
| aegcsa_channel | 16640 um2 | gain of the macro at 0.6 pC on one flat extraction, 0.85 to 1.15 mV/fC | 0.988 mV/fC | 0.883 (ss_cold), 1.112 (ff_cold) |

The input pairs of the amplifier and of both halves of the buffer are common-centroid ABBA rows with a dummy at
each end and a guard ring. In the bias block the PMOS reference diode sits in the middle of the four output
mirrors, each pair of outputs symmetric about it, with a dummy at each end; the NMOS reference diode and its mirror
device are W 4 / L 2 in two fingers between two dummies, and every replica and filter device is drawn on its own.
The buffer's tail gates take their bias from the tail diode through two long lvt PMOS gated to VSS, with 0.85 pF
of gate capacitance, which keeps the bias chain's 1/f noise out of the buffer's tails
(doc/notes/bias-reference-noise.md). The injection array is a 7 x 5 grid
of 3.01 um MIM units: the 15 active units fill the inner 5 x 3 with each bit symmetric about bit 0 at the centre,
and a ring of 20 dummies has both plates on VSS. Magic adds about 1.9 fF to each unit in the array, so a unit
injects 21.8 fF x VDD (inject bench at tt). The feedback's four plates form a 2 x 2 array with the same
neighbours each, and the lvt switch S sits beside IN. S's stripes put 14 fF between X2 and IN, which adds to Cf
in the default range only, so a 52 fF metal comb from X2 to OUT, drawn in the layout and not in the schematic,
restores the ratio of the two ranges (doc/notes/feedback-switch-coupling.md). The drawn blocks add up to
12288 um2, and the macro that joins them is 16640 um2 against a budget of 0.03 mm2. Pictures of the
layouts are in doc/ (aegcsa_*_layout.png), made by `make layout-plots`.

### Crossings

Each block's shortest bench was also run at six crossings of the supply, temperature and passive ranges, outside
CI (`make crossings`, every block extracted, the quarter range included), before the bias reference was repaired
and before the next stage was added; they were not rerun since. No row of the specification missed there. The feedback's own row cf_ratio read 1.0111 at the hot fast crossing against its limit of 1.01, while the
channel's gain there stayed at 1.113 mV/fC (doc/notes/feedback-crossing-cf-ratio.md). The figures are in
doc/crossings.md.

### Planted faults

Each configuration's faults check applies a planted patch from tests/faults/ to a copy, rebuilds it and reruns
the row named. The six patches make seven entries, and all seven were caught in the full sign-off run. The channel's
circuit patches rebuild their block and the macro, so each is caught through the flat extraction of the drawn
channel.

| Fault | Patch | Row that fails |
|---|---|---|
| Bit 3 of the injection array one unit short, schematic and layout script | inject_unit_short.patch | inject_charge |
| The Miller capacitor four times too large, schematic and layout script | miller_cc_x4.patch | rise, and the model's model_rise |
| One finger of the amp's input pair with its drain on the wrong net | amp_input_finger.patch | lvs of aegcsa_amp |
| The phase counter ending one cycle early | phase_counter_early.patch | logic_bench |
| The range switch's gate drives swapped, so the ranges are inverted, schematic and layout script | feedback_switch_inverted.patch | gain_lo |
| The shaper's Rpz one device where the design has two, in the schematic | shaper_pz_one_device.patch | tail (6.2 % at tt, tail bench) |

### Open items

Every row of the specification is built and met. signoff/pending holds two rows of the next stage, both with
mismatch: the shaper's tail at 0.06 pC (5.38 % against 3 %) and the peak detector's held step at 0.06 pC (0.9797
against 0.98). The channel's configuration therefore ends SIGNOFF OPEN in the full sign-off run, and the six
block configurations end SIGNOFF PASS. Nothing of the next stage is drawn yet.

## Departures from the plan's budgets

These budgets bind no row of the specification. Each is stated as built, with the run that gave it.

- The csa loop gain at 1 kHz is 52.6 dB (loop bench, tt), against an amplifier gain budget of 70 dB. By
  estimate, not by a run, the charge gain error that this leaves is below 0.5 %.
- The bias block's mirrors deliver 7.0 uA to the amplifier, the buffer, the shaper and the peak detector from
  the 10 uA reference (bias bench of the aegcsa_bias configuration, tt, extracted). The amplifier draws about
  0.66 mA and the buffer 0.54 mA, against 1.0 and 0.6 mA (operating point of the schematic channel at tt, run
  outside the benches), and the enabled buffer pair has a gm of 2.8 mS against 3 mS (buffer bench, tt,
  extracted). The channel draws 2.39 mW, and 3.33 mW with GAIN_LO high (power bench, tt), and the frontend
  2.80 mW (frontpower bench, tt) against a budget of 3.0 mW.
- The sequencer has 21 flip-flops, against about 40, as counted by the synthesis of the flow run.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | in | reference current, 10 uA sourced into the pin |
| IN | in | amplifier input and near detector electrode, quiescent at VCM (0.91 to 1.01 V over the corners, operating points run outside the benches) |
| OUT | out | charge output, quiescent at VCM, about -1 mV/fC, load 2 pF |
| FAR | out | buffer output to the far electrode through 100 pF, quiescent at VCM in both modes |
| BUF_EN | in | static logic, low disables the bootstrap and holds FAR at VCM |
| INJ0 to INJ3 | in | logic from the sequencer, a rising bit injects 2^i x 21.8 fF x VDD into IN |
| GAIN_LO | in | static logic, high selects the quarter gain (0.24 to 2.4 pC), low the specification's range |
| VCM | out | the common-mode reference, for the next stage only; no DC load |
| VRF | out | Rf's gate bias, for the next stage's pole-zero devices only; no DC load |
| IBSH, IBPK | out | bias currents of the shaper and the peak detector, 6.7 to 7.3 uA each sourced out of the pin into a diode to VSS (bias bench of the aegcsa_bias configuration, extracted, four corners) |

aegcsa_frontend has the channel's twelve ports in their order, then these. The bias nets stay inside it.

| Port | Direction | Function |
|---|---|---|
| SHAPED | out | CR-RC output, quiescent at VCM, falls by about 1 mV/fC at its peak about 1 us after the charge |
| PEAK | out | SHAPED's lowest level since the last reset, less a slow drift while armed (see the datasheet's Peak detector), for an ADC, load 2 pF |
| PD_RST | in | 1.8 V logic, high resets the peak detector to SHAPED's level, low arms it |

The sequencer gains PD_RST_IN and PD_RST. With the synchronised TEST_EN low, PD_RST follows PD_RST_IN through a
multiplexer, so the detector can be reset with no clock. In test mode PD_RST is registered: high for the first two
cycles, low one cycle before code 1, and high in cycles 31 to 38 of each code's 40 (the datasheet has the timing).

## Use

The project needs ngspice, xschem, Magic, Verilator, Icarus Verilog, OpenVAF, OpenROAD with OpenROAD-flow-scripts
(in $FLOW_HOME), Python 3 and `signoff`, the sign-off command of this design flow. Only a run whose last line is
SIGNOFF PASS is signed off.

```
make pulse      # builds the netlists and the sequencer, then prints gain and rise time at tt
make test       # tests of the measurement code, then signoff run on each configuration
make crossings  # outside CI: every block's shortest bench at the crossing corners
make datasheet-plots              # outside CI: the datasheet's curves at tt
make model-linearity model-cdet   # outside CI: the model's records in doc/records
make noise-poly                   # outside CI: the ENC with plain resistors in place of the poly ones
```

The model fit and the noise bound use NumPy and SciPy, which `make` installs with pytest.

`make test` is what `.ci/run` calls. On a clean clone with an empty HOME on this machine's 8 cores, `.ci/run`
took 1677 s and 1761 s in two runs, about 29 minutes at most, of which the aegcsa configuration's rows took 18
to 20 minutes and its planted faults 8; its transients keep all eight cores busy, so fewer cores take longer.
`signoff sim signoff/aegcsa.toml BENCH --corner CORNER` runs one bench at one
corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the seven leaf cells, schematic and symbol |
| spice/ | aegcsa_channel and aegcsa_frontend, the tops, written by hand |
| benches/ | one ngspice deck a bench, and `measure.py`, which reads their waveforms and prints the figures |
| rtl/ | aegcsa_sequencer and its co-simulation wrapper, and the channel's port view |
| tb/ | the sequencer's self-checking bench (Verilator, and d_cosim around the model) and reset test (Icarus) |
| model/ | the Verilog-A channel, its default parameters, the model bench and its block decks |
| flow/ | the sequencer's OpenROAD flow configuration, SDC and script |
| layout/ | one Magic Tcl script a drawn block, aegcsa_channel, the macro that places them, and procs.tcl, the drawing procedures that the block scripts share |
| signoff/ | configurations of the channel and of each drawn block, the copy of the locked limits, and the open items |
| crossings/ | configurations and corners of the crossing runs, and the script that reports them |
| doc/ | datasheet, design review, crossings, design notes, records, plots and the scripts that make them |
| tests/ | tests of the measurement code, the model fit, the logic logs and the flow reports, their inputs in tests/cases/, and planted faults in tests/faults/ |
