# aegcsa

aegcsa is one channel of a charge-sensitive preamplifier for a scintillator or silicon radiation detector, built as
hard IP on the SKY130 1.8 V devices for a supply of 1.71 to 1.89 V and -40 to 85 C. A unity-gain buffer copies the
amplifier input onto the detector's far electrode, so the 10 pF detector seen by the amplifier shrinks by one minus
the buffer gain. This bootstrapping follows *Integrated Circuit Design for Radiation Sensing and Hardening*
(I. Kwon, 2015), chapter 3, and gives a 10-90 % rise of 11 ns at 10 pF where the plain amplifier takes 43 ns
(pulse bench at tt, schematic). A 4-bit injection array and a SystemVerilog sequencer give the production tester
a charge-injection test mode.

```
                                  aegcsa_channel
                           +--- aegcsa_feedback: Cf 0.93 pF || Rf 10 MOhm ---+
   detector (bench)        |                                                  |
  F --+-- 10 pF --+        |                                                  |
      +-- I(t) -->+-- IN --+--> [-] aegcsa_amp -------------------------------+-- OUT --- 2 pF
      |                    |    [+] VCM
      |                    +--> aegcsa_buffer (IN, or VCM when BUF_EN is low) --+
      +-- 10 MOhm -- VDET                                                       |
      +-- 100 pF ---------------------------------------------------- FAR <-----+

  INJ[3:0] --> aegcsa_inject (15 x 22 fF, two inverters a bit) --> IN
  IREF --> aegcsa_bias (cascoded mirrors, VCM, Rf gate) --> every block
  CLK, RST_N, TEST_EN --> aegcsa_sequencer --> INJ[3:0], DONE
```

Charge pushed into IN steps OUT down by about 1 mV/fC. Only 100/110 of the detector charge reaches Cf, because the
rest stays on the detector in series with its coupling capacitor, so Cf is drawn at 0.93 pF instead of 1 pF.

## Results

Every figure below is from the schematic netlists of the five leaf cells (no layout is drawn yet), as printed by
`signoff run signoff/aegcsa.toml`. The typical corner is tt at 1.8 V and 27 C. The worst corner is taken over tt,
ss_cold, ss_hot and ff_cold, with 20 mismatch samples of the pulse bench and 10 of the test-mode bench at tt.

| Figure | Limit | tt | Worst (corner) |
|---|---|---|---|
| Charge gain, 0.06 to 0.6 pC | 0.85 to 1.15 mV/fC | 0.988 to 0.989 | 0.878 (ss_hot), 1.122 (ff_cold) |
| Rise time 10-90 %, 0.6 pC | 25 ns or less | 11.2 ns | 13.5 ns (ss_hot) |
| Rise time, bootstrap on over off | 0.5 or less | 0.262 | 0.288 (ss_cold) |
| ENC estimate, 10 kHz to 100 MHz | 8000 e or less | 2791 e | 3166 e (ss_hot) |
| Phase margin, csa loop, bootstrap on | 50 deg or more | 111 deg | 102 deg (ss_cold) |
| Phase margin, csa loop, bootstrap off | 50 deg or more | 101 deg | 100 deg (ff_cold) |
| Phase margin, buffer loop, enabled and disabled | 50 deg or more | 96 and 97 deg | 92 deg (ff_cold) |
| Test-mode peak error, codes 1 to 15 | within 5 % | 0.18 % | 0.42 % (ff_cold) |
| DONE after rising TEST_EN | 600 to 605 us | 602.25 us | 602.25 us |
| Supply power, idle | 6 mW or less | 2.27 mW | |
| Start-up to OUT within 10 mV of IN | 10 ms or less | 2.9 ms | 3.8 ms (ss_hot) |

The Verilog-A model, the sequencer's own bench and flow, and the layouts of the amplifier, buffer and feedback
network are not built yet. They stand in `signoff/pending` with the rows that they serve, so the verdict is
SIGNOFF OPEN.

## Departures from the plan's budgets

These budgets bind no row of the specification. Each is stated as built, with the run that gave it.

- The csa loop gain at 1 kHz is 52.6 dB (loop bench, tt, schematic), against an amplifier gain budget of 70 dB.
  By estimate, not by a run, the charge gain error that this leaves is below 0.5 %.
- The amplifier draws about 0.66 mA and the buffer 0.54 mA, against 1.0 and 0.6 mA, and the enabled buffer pair
  has a gm of 2.8 mS, against 3 mS. These come from an operating point of the channel at tt (schematic), run
  outside the benches. The channel draws 2.27 mW (power bench, tt, schematic).
- The sequencer has 19 flip-flops, against about 40, as counted by a Yosys synthesis run outside CI.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| IREF | in | reference current, 10 uA sourced into the pin |
| IN | in | amplifier input and near detector electrode, quiescent at VCM (0.91 to 1.01 V over the corners, operating points run outside the benches) |
| OUT | out | charge output, quiescent at VCM, about -1 mV/fC, load 2 pF |
| FAR | out | buffer output to the far electrode through 100 pF, quiescent at VCM in both modes |
| BUF_EN | in | static logic, low disables the bootstrap and holds FAR at VCM |
| INJ0 to INJ3 | in | logic from the sequencer, a rising bit injects 2^i x 22 fF x VDD into IN |

## Use

The project needs ngspice, xschem, Verilator, Python 3 and `signoff`, the sign-off command of this design flow.
Only a run whose last line is SIGNOFF PASS is signed off.

```
make pulse      # builds the netlists and the sequencer, then prints gain and rise time at tt
make test       # tests of the measurement code, then signoff run on each configuration
```

`make test` is what `.ci/run` calls. `signoff sim signoff/aegcsa.toml BENCH --corner CORNER` runs one bench at one
corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the five leaf cells, schematic and symbol |
| spice/ | aegcsa_channel, the top, written by hand |
| benches/ | one ngspice deck a bench, and `measure.py`, which reads their waveforms and prints the figures |
| rtl/ | aegcsa_sequencer and its co-simulation wrapper |
| signoff/ | configuration, the copy of the locked limits, and the open items |
| doc/ | design review, design notes |
| tests/ | tests of `measure.py`, and their inputs in tests/cases/ |
