# Miller capacitor four times larger, checked by hand

A copy of the project with the Miller capacitor of aegcsa_amp at 50.8 um square instead of 25.4 um ran the
model bench at tt. With the amplifier simulated as its schematic, the transistors rose in 33.6 ns and the
model in 34.1 ns (rise error +1.5 %), so the model_rise row failed as meant. With the layout script's plate
doubled as well, the extracted amplifier read an open-loop gain of 1.5e-5 at 1 kHz and the model bench
stopped on its gain check. The cause in the drawn block was not traced.

A planted fault on this capacitor must change the schematic and the layout script so that the drawn
amplifier stays whole, as the design review's case 15 asks. The fault itself is not written yet.
