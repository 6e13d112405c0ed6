# Bias mirrors deliver 6.7 uA from a 10 uA reference

An operating point of the channel with the drawn blocks extracted, at tt, gave 6.73 uA into each of IBAMP and
IBBUF, while the bias schematic labelled both mirrors 10 uA. The schematic channel gives 6.4 to 7.0 uA over
the four corners. The pmos diode MP1 carries 9.7 uA (0.194 V across the 20 kOhm RP), but the mirror devices
MP2 and MP3 sit at only 0.195 V source-drain (PS2 at 1.605 V), against 0.736 V on the diode, because their
cascodes take their gate from VBPC, one RP drop below VBP. The short copy comes from that difference.

The first cut was sized and run through every bench at these currents, and every row holds with them, so the mirrors were left
as they are and their labels corrected. The amplifier's and buffer's own benches source 7 uA into IB, as the
bias block delivers, instead of 10 uA.

With the reference diode and its mirror device at W 4 / L 2 (bias-reference-noise.md), the longer mirror device
copies the reference more exactly at its 0.2 V drain, and the four outputs give 6.7 to 7.3 uA over the corners
(bias bench of the aegcsa_bias configuration, extracted).
