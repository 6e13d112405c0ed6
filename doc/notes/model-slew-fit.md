# Slew fit that did not settle

The model's slew was first scaled in proportion until its own slew bench matched the amplifier's 20-80 %
rates in both directions. The rising step is set mostly by the poles, so with any slew the model stayed 2 to
3 % under the amplifier's rising rate and the loop ended with an error. With the Miller capacitor four times
larger, the falling rate also stayed 0.6 % off after eight steps.

Fix: only the falling rate, which a detector pulse exercises, is matched. Its scale is bracketed by factors
of two and bisected to 0.5 %, and the rising slew takes the same scale. The model's rising rate is then
0.88 of the amplifier's at tt (74 against 85 V/us), which bears on OUT's return after a falling INJ edge,
not on the rise.
