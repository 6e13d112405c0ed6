# Peaking time at ss_hot with Rs Cs of 1 us

With Rs Cs = R2f C2f = 1 us and the 100 ns output pole, the shaped bench (extracted channel, schematic shaper)
gave a peaking time of 1.19 us at tt, 1.41 us at ss_cold and 1.51 us at ss_hot, against 0.7 to 1.4 us. The
ss corners put res and cap high together and the poly's resistance rises at 85 C, so both time constants
grow about 28 % over tt. The longer pulse also raised its own tail: 1.19 % of the peak from 10 to 30 us at
ss_hot against 1 %, and 4.2 % at 8 us.

Fix: Rs and R2f are 15 % shorter (four 51.7 um and six 38.1 um segments, R2i 36.1 um to keep the gain), so
both time constants are 0.85 us at tt. The same bench then reads 1.03 us at tt, 1.23 us at ss_cold, 1.32 us
at ss_hot and 0.78 us at ff_cold, with tails of 0.08, 0.21, 0.40 and 0.10 %.
