# Tail with mismatch while the shaper has a bias block of its own

The tail bench with 5 mismatch samples at tt (extracted channel, schematic shaper) read 1.75 to 3.63 % of the
peak, one sample above the 3 % row, against 0.08 % without mismatch. The operating points of the same samples
show why. Until the channel exports VCM and VRF, the benches take them from a second aegcsa_bias, whose
mismatch draw is its own. Rpz then sits at a VG and a gate voltage that differ from Rf's IN and VRF: VRF
differed by up to 11.8 mV, the source-gate voltages of Rpz and Rf by up to 6.3 mV, about 19 % of
resistance in weak inversion, and OUT stood up to 7.1 mV from VG, so Rpz carries a static current that
Rf does not. Each shifts Rpz against Rf, which the pole-zero cancellation needs equal to Rf / 2.

This error belongs to the bench wiring, not to the shaper: in aegcsa_frontend both take VCM and VRF from the
channel's bias block, and only A1's offset and the devices' own mismatch remain. The tail row with 20 samples
must be judged once the benches are rewired to the frontend.
