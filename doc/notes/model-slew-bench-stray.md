# Model slew bench without the feedback's stray at IN

The transistor slew bench of the amplifier has the feedback block between IN and OUT, so IN carries the
feedback's own capacitance to ground as well as the amplifier's input. The model's copy of that bench set cin
to the amplifier's input alone. In the low range the missing part is 79 fF at tt, but with GAIN_LO high the
switch's channels and the second branch's plates put 548 fF on IN (feedback block, schematic, tt), so the
quarter range's falling slew would have been matched on a bench with about half of IN's capacitance.

Fix: the model's slew bench takes the amplifier's input plus the feedback's stray at IN for the range in
use (cin and cin_lo). In the low range this moved the rise error from +5.4 to +4.9 % at ff_cold and from
-0.3 to -0.7 % at ss_cold (model bench, amplifier and feedback block as schematics).
