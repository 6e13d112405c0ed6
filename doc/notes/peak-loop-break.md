# Loop gain of a loop closed inside the cell

The peak detector's loop runs from PEAK through the OTA, the sink, Ch and the follower back to PEAK, all
inside one leaf, so there is no pin at which the series source of the two-injection method can be placed. The
peakloop bench puts the AC source on SHAPED instead. The OTA answers PEAK minus SHAPED, and its feedback input
is a MOS gate, so the current injection adds nothing and the loop gain is -driver/load with driver = v(peak)
and load = v(peak) - v(shaped).

This figure also carries the OTA's answer to the common mode. Armed at 0.95 V with 0.5 uA pushed into the hold
node, PEAK's error moves with SHAPED's level, the closed-loop gain reads just above one at 1 kHz, and the
figure's phase reads -171 degrees there (tt, schematic). Ch makes the loop an integrator in any case, so the
low-frequency phase of a flat-gain loop, which phase_margin checks, does not apply. The margin is read at the
first 0 dB crossing (crossover_margin in measure.py), where the common-mode term is far below the loop gain.
