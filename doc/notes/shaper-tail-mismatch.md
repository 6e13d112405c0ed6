# Tail with mismatch: Rf against Rpz

The tail row with mismatch (20 samples of the tail bench at tt, 0.06 pC, read from 10 to 30 us after the charge,
3 % or less) has been run four times, each a record of its own; the fourth is below.

| Run | Worst of the samples | Samples above 3 % |
|---|---|---|
| shaper with a bias block of its own (shaper-tail-mismatch-bench.md), 5 samples | 3.63 % | 1 |
| frontend, VCM and VRF from the channel, before the bias reference repair | 2.91 % | 0 |
| frontend after the bias reference repair, which redraws every mismatch sample | 5.38 % | 3 |

The third run's worst sample (sample 1) was first read as an offset across Rpz: its operating point puts OUT
3.0 mV above VG, by the offsets of the CSA and of A1, and Rf sees no such voltage because its own loop holds OUT
at IN. Three scratch runs of that sample seemed to bear this out: 0.76 % with a source in series with the
shaper's input that cancels the offset, 1.35 % with A1's reference on FAR, and 4.89 and 2.91 % with 10 and 30 pF
in series with Rpz. A plain ngspice call in a copy of the run folder starts without the compatibility mode
(hs a) that ngspice reports under signoff, and draws other mismatch values: the unchanged sample 1 reads 1.30 %
that way and 5.38 % with `set ngbehavior=hsa` in a .spiceinit beside the deck (ngspice-mismatch-draws.md). The
three figures above fit runs of that kind, and they are withdrawn. Rerun on the draws of the row, the source
reads 4.20 % (6.63 % reversed) and the reference on FAR 5.82 %; the series capacitors were not rerun.

The cause is the threshold mismatch between Rf and Rpz, which review case 33 names. In sample 1, Rf's threshold
is 0.637 V and those of Rpz's two devices 0.611 and 0.623 V (operating point of the sample, tt), so Rpz conducts
0.346 uS against twice Rf's 0.129 uS, 34 % too much. OUT decays with a time constant of 8 to 12 us, and the part
of it that Rpz Cd does not cancel reaches SHAPED. A part without mismatch reads 0.08 %.

A fourth attempt referenced A1 to IN instead of VCM, so that VG sits within A1's offset of IN's level. In the 20
samples of the tail bench at tt (channel extracted, shaper schematic, same draws) the worst read 5.87 % and two
samples stayed above 3 %; shifting VG by -3 to +6 mV in sample 1 moved its tail by less than 0.1 %. It was not
taken. Every run in the table below is on the row's draws unless marked.

| Change | Worst of 20 samples | Part without mismatch |
|---|---|---|
| none, as built | 5.38 % | 0.08 % |
| A1's reference on IN | 5.87 % | |
| A1's reference on FAR, sample 1 only | 5.82 % | |
| Rf and both Rpz devices at W 4 / L 4, in a copy of the flat extraction (same draws) | 2.60 % | |
| Rf and each Rpz device as two strings of two W 2 / L 2 units, in a copy of the flat extraction | 1.89 % (new draws) | 0.08 % |

The last two rows are netlist edits of the extraction, not drawn designs. W 4 / L 4 also lowers Rf's
conductance against the bias block's W 2 / L 2 replica by 17 % (operating point at tt), while four units of the
replica's own size, two strings of two, keep Rf's small-signal conductance by construction. The fix that remains
is that one: Rf drawn as four units in the feedback block, Rpz's devices as four units each, and the channel
redrawn, which this stage does not draw. A trim of Rpz's gate, which the plan leaves for later work, would also
do: with A1 on IN, 2 mV of Rpz's gate moved sample 1's tail by about 0.65 %. The row stays open in signoff/pending.
