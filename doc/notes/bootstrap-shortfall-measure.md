# Bootstrap gain read through the detector source

The first loop bench read 1 - Ab as 54 % at the csa crossover. It drove the closed channel with the
detector's own current source, which pulls current out of F as well as into IN, so FAR moved through the
100 pF coupling capacitor and the ratio FAR/IN was not the buffer's gain.

Fix: a test current is injected straight into IN. With the first buffer the bench then read 2.3 % at the crossover and 3.8 % at
10 MHz at tt, as the buffer's gm and FAR's stray capacitance predict.
