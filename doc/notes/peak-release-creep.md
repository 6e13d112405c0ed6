# Held step read short by about 1 mV

With the OTA's mirror at W 8 / L 8 straight onto the sink diode's gate X, every held step read about 1 mV short
whatever its height, which was 1.7 % at 60 mV (peakblock bench, tt, schematic: 0.983 at 60 mV, 0.998 at 600 mV).
Two causes add up. The mirror's output sits near the edge of saturation at X, so the OTA's balance moved by about
14 mV per volt of X between 0.2 and 0.4 V (DC sweep of the OTA alone, tt, scratch deck). After PD_RST falls the
sink's current decays towards zero and X sinks to about 0.2 V, while at a peak the sink still carries about
10 nA with X near 0.35 V when SHAPED turns. At such currents the sink diode's conductance is a fraction of a
microsiemens, so the capacitance at X also delays the sink's answer near SHAPED's extreme, and the sink stops
before PEAK has reached the balance. Every femtofarad at X therefore costs held step.

Tried: the mirror at W 16 / L 2 in weak inversion with lvt cascodes of W 4 / L 1 (MN10 on the diode side, MN11 on
X), their gate VCN from 1.2 uA into a W 0.42 / L 2 lvt diode. The narrow cascode puts less drain capacitance on X
than the W 8 mirror does. The pull-up's copy into the sink diode went from 3/4 to 5/8 of the pull-up, because
parts with a small OTA share in reset read short (below).

| Run (peakblock, scratch copies of the schematic) | 60 mV ratio, tt | ss_cold |
|---|---|---|
| mirror W 8 / L 8 | 0.983 | 0.989 |
| cascoded mirror, cascodes W 16 / L 1 | 0.987 | 0.993 |
| cascodes W 4 / L 1 | 0.990 | 0.995 |
| cascodes W 4 / L 1, sink and diode W 1 / L 0.5 | 0.992 | 0.995 |
| cascodes W 16 / L 1 and 50 fF from X to VSS | 0.955 | 0.971 |
| cascodes W 16 / L 1 and a PMOS cascode on each pair device | 0.978 | loop open |
| cascodes W 16 / L 1 and sink and diode W 4 / L 1 | 0.971 | 0.985 |

The last two rows had the cascode gate from an ideal source at 0.6 V. The PMOS cascodes, biased 0.55 V below the
tail, flattened the balance above X = 0.2 V but let X fall to 0.12 V after the release, below the NMOS cascode's
range, and opened the armed loop at 0.3 V at ss_cold. A wider sink lowers X at every current and moves the armed
level into the same region.

The sink and diode at L 0.5 were dropped. Their mismatch spread the drop after PD_RST falls down to 1.5 mV over 30
samples of the peakblock bench at tt (60 mV ratio 0.949 at worst), and one of ten samples of the peak bench read
0.843, its held step short by about 9 mV at every height. At L 1 with the 3/4 copy the worst of 30 samples was
0.977 (drop 2.9 mV). With the 5/8 copy the drop spreads from 6.7 to 19.1 mV and the 60 mV ratio from 0.985 to
0.993 over the same 30 samples, at the cost of 0.001 in the nominal ratio.

| Run (peak, frontend) | Step ratio, 0.06 pC to code 15 | Droop | Reset |
|---|---|---|---|
| tt | 0.988 to 0.998 | 0.019 mV | 0.98 us |
| ss_cold | 0.993 to 0.999 | 0.010 mV | 1.04 us |
| ss_hot | 0.988 to 0.998 | 0.110 mV | 1.06 us |
| ff_cold | 0.988 to 0.998 | 0.014 mV | 0.93 us |
| tt, 10 mismatch samples | 0.978 to 0.998 | 0.017 to 0.020 mV | 0.84 to 1.25 us |

One of the ten samples (0.978 at 0.06 pC) is still outside the row. Its drop after PD_RST falls is 3.6 mV where
the nominal part drops 13 mV, and its held step is short by about 1.3 mV at every height. A copy of half the
pull-up did not help that sample (0.976) and lowered the others, so the 5/8 copy stays. The same ten samples
with the W 8 / L 8 mirror read 0.982 to 0.986 at 0.06 pC, so this part is new with the cascode. At tt the
cascodes' sources sit at 0.15 to 0.17 V and their gate at 0.71 V, which leaves the cascode near the edge of
saturation at the armed X of 0.22 V, so a lower gate for the cascode is the next thing to try on that sample.

The pair's own output conductance (about 0.14 uS against 37 uS of transconductance at tt) and the capacitance
of its W 32 drain at X are what remains of the short step.

The cascoded mirror was not taken into the design. It moves the nominal ratio at 0.06 pC from 0.982 to 0.988,
but one of the ten mismatch samples at tt falls outside the row, where the W 8 / L 8 mirror keeps all ten inside
(0.982 worst, peak bench on the frontend, 10 samples at tt). The detector keeps the W 8 / L 8 mirror and the 3/4
copy, and its 0.06 pC case keeps a margin of about 0.002 over the row.
