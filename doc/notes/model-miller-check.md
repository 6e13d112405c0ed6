# Miller capacitor four times larger

The planted Miller fault was first tried as one plate of 50.8 um square in the schematic and in the amp's layout
script. The extracted amplifier then read an open-loop gain of 1.5e-5 at 1 kHz and the model bench stopped on
its gain check. The kit's MIM generator takes at most 30 um a side, so the drawn plate did not come out as
asked, and LVS of aegcsa_amp reported the plate's terminals as nets of their own.

Fix: the fault is four plates of 25.4 um, MF=4 in the schematic and a column of four in the layout script, with
the column's centre raised so that its lowest plate sits where the single plate does. The faulty amp is DRC and
LVS clean, and at tt the transistors rise in 35.2 ns and the model in 35.8 ns (`signoff sim signoff/aegcsa.toml
pulse` and `model` in a patched copy), so the rows rise and model_rise both fail.
