# Injection edges too fast at ff_cold

The second inverter of each injection bit was first drawn with L of 1 um, which gave rising edges of 0.8 ns at
ff_cold and 3.3 ns at ss_cold, against the plan's 2 to 5 ns. With pfet_01v8 at long L the pull-up was too weak
at 1.71 V instead.

Fix: the second inverter uses an lvt pull-up and L of 2.5 um for both devices, with 2^i fingers for bit i.
Edges are 2.1 to 2.6 ns at tt, 1.1 to 1.3 ns at ff_cold and 3.8 to 5.5 ns at the ss corners. The ff_cold
edges remain faster than the plan's budget, which no row binds; code 1 against code 15 differs by 0.6 % there.
