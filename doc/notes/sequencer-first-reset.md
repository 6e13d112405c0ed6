# First reset of the peak detector in test mode

The sequencer first held PD_RST high for one cycle when test mode began and released it one cycle before code
1's rising INJ edge. In the frontend's test-mode bench at ss_hot, PEAK started the run at 0.38 V, because with the
detector armed from time zero the operating point leaves the hold capacitor wherever the sink's leakage puts it.
One cycle of the 2 uA pull-up took PEAK only to 0.76 V, so code 1 was read from a level 0.15 V below its
baseline and its error came out at -99.9 % (fronttest bench, ss_hot, channel extracted, detector schematic).

Fix: the first reset lasts two cycles, which covers the detector's own reset time of 2 us or less from a held
full-scale level, and the release still comes one cycle before code 1. The sequence is one cycle longer, so DONE
rises 604.25 us after TEST_EN (testmode bench, tt) against the 600 to 605 us row. A third cycle would put DONE
past 605 us. Code 1 then reads -1.1 % at ss_hot (fronttest bench).
