# Injected charge misread at a coarse time step

The first inject bench ran with a 1 ns step and integrated the current into the held IN node. At the ff
crossing (1.71 V, 85 C) bit 0 read 1.3 % above half of bit 1, while at tt the bits agreed within 0.2 %. The
same deck with a 0.05 ns step read every bit within 0.01 % of its weight, so the error came from the
integration over too few points of the fast edge, not from the circuit.

Fix: the bench runs with a 0.1 ns step and a shorter schedule (one bit every 2 us), and the window of each
edge is 0.9 us. The same ff crossing then reads 0.004 %.
