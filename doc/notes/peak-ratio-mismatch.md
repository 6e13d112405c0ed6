# Held step with mismatch

The peak detector's row with mismatch (PEAK's held step over SHAPED's step, 0.06 to 0.6 pC and code 15, 10
samples of the peak bench at tt, 0.98 to 1.02) is set by the 0.06 pC case, a 60 mV step, where 1 mV is 1.7 %.
Every part holds Ch at the level where the OTA's output current is zero, but a part whose OTA carries a small
share of the reset balance comes out of reset slowly and reads short, and one whose share is large reads short
by the creep of its armed level (peak-reset-balance.md, peak-release-creep.md).

| Run | Nominal at tt, 0.06 pC | Worst of 10 samples at tt |
|---|---|---|
| copy equal to the pull-up (first cut, block bench, 60 mV) | 1.000 | 0.895 |
| copy 3/4 of the pull-up, before the bias reference repair | 0.982 | 0.982 |
| the same design after the repair, which redraws every sample | 0.982 | 0.980 (sample 5: 0.9797) |
| cascoded OTA mirror, copy 5/8 (peak-release-creep.md) | 0.988 | 0.978 |
| copy 5/8, mirror as built | 0.977 | 0.972 |
| copy 7/8, mirror as built | 0.985 | 0.936 |
| OTA tail 10 uA instead of 5 uA | 0.976 | 0.972 |
| OTA tail 2.5 uA | 0.987 | 0.976, and 48.6 deg armed at ff_cold |

All runs are the peak bench on the frontend (channel extracted, detector schematic) unless marked, in scratch
copies except the design as built. No variant keeps all ten samples inside the row, so the row stays open in
signoff/pending with the design's 0.9797. A larger OTA share widens the creep and a smaller one lets the share
turn negative on some parts. The fix that remains is a reset that leaves the OTA at zero current without relying
on two copies matching, for example a sampled offset, or larger sink and diode devices with the gate charge that
they copy onto Ch cancelled.

The way each scratch run called ngspice was not recorded; a run outside signoff draws other mismatch values
unless it sets the same compatibility mode (ngspice-mismatch-draws.md).
