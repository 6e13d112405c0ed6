# VCM capacitor clamped to 30 um by the generator

The kit's MIM generator limits a plate to 30 um on each side (its wmax and lmax defaults). Asked for the
44 um plate of CVCM in a batch Magic run of the generator alone, it printed "Capacitor width must be <= 30.0"
and drew a 30 um plate, about 1.8 pF against the schematic's 3.9 pF. The script carries on after the
message, so in the block's own build the first sign would have been an LVS mismatch on the capacitor.

Fix: the layout script passes wmax and lmax equal to the plate's side. The 44 um plate passes Magic's full
rules and the kit's KLayout deck, and LVS matches W and L of 44 um (`signoff run signoff/aegcsa_bias.toml`).
