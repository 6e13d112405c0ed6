# Replica sink fails the zero-supply operating point

The startup bench ramps VDD from 0 V. At ss and 85 C the operating point at a zero supply did not converge.
Removing devices one at a time traced it to MNRF, the Rf replica's current sink, an nfet_01v8 of
W 0.42 um and L 20 um. The same device with L of 19 um, 15 um or less converges.

Fix: MNRF is drawn with L of 19 um. Its current is about 110 nA at tt instead of 105 nA.
