# Model amplifier fitted with two poles only

The first model amplifier had a DC gain and two poles, fitted to the open-loop response of the drawn amplifier
with its channel loads down to a gain of 0.5. The model then rose 6.2 % faster than the transistors at tt
and 18.8 % faster at ss_cold (model bench, one run a corner). The amplifier's phase recovers from -85 degrees
near 5 MHz to -70 degrees near 60 MHz at ss_cold, a doublet that two poles can not follow, so the fit set
the gain-bandwidth product 9 % high and missed the slow tail of the settling. Stopping the fit at a gain of 2
left ss_cold at -13.6 %. A channel on transistors with only the amplifier replaced by the two-pole fit read
8.87 ns against 10.33 ns for 6 fC at ss_cold, and the same channel with a fitted zero and three poles read
10.30 ns.

Fix: the amplifier is a DC gain, a first pole with the slew limit, a zero and two further poles, fitted down
to a gain of 0.3. The model bench then reads -0.2 to +4.0 % at the four corners.
