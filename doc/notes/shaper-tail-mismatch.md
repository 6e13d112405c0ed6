# Tail with mismatch: the offset across Rpz

The tail row with mismatch (20 samples of the tail bench at tt, 0.06 pC, read from 10 to 30 us after the charge,
3 % or less) has been run three times, each a record of its own.

| Run | Worst of the samples | Samples above 3 % |
|---|---|---|
| shaper with a bias block of its own (shaper-tail-mismatch-bench.md), 5 samples | 3.63 % | 1 |
| frontend, VCM and VRF from the channel, before the bias reference repair | 2.91 % | 0 |
| frontend after the bias reference repair, which redraws every mismatch sample | 5.38 % | 3 |

The third run's worst sample (sample 1) shows the cause. Its operating point puts OUT 3.4 mV below VG: IN sits
2.4 mV below VCM by the CSA amplifier's offset, and VG 1.0 mV above it by A1's. Rf sees no such offset because
its own loop holds OUT at IN, but Rpz runs between OUT and VG, and in weak inversion its conductance moves by
about 4 % a millivolt of drain-source voltage. A source of 3.4 mV in series with the shaper's input, in a
scratch copy of that sample, brought its tail from 5.38 to 0.76 %. On the part without mismatch, 3 mV either way
raised the tail from 0.08 to 0.82 and 1.04 %.

Two ways to remove the offset were tried in scratch copies of the frontend, with ideal elements:

| Change | Sample 1 | Part without mismatch |
|---|---|---|
| none | 5.38 % | 0.08 % |
| 10 pF in series with Rpz, so that it carries no DC current | 4.89 % | 3.91 % |
| 30 pF in series with Rpz | 2.91 % | |
| A1's reference on FAR, which sits at IN's level plus the buffer's offset | 1.35 % | 0.61 % |

The series capacitor adds a slow pole of its own to the cancellation, so it was not taken. A reference from FAR
trades the CSA's offset for the buffer's and lets FAR's slow recovery into SHAPED, so it was not taken either
without a full run at the corners. The row stays open in signoff/pending with these three records. The fix that
remains is a reference for VG that follows IN's DC level without loading IN, or the trim of Rpz's gate that the
plan leaves for later work (about 2.5 mV of gate for 7 % of Rpz).
