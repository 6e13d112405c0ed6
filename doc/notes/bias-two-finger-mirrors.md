# Two-finger mirrors lower the bias currents

A common-centroid row of the PMOS mirror (dummy, MP2, MP1, MP3, MP3, MP1, MP2, dummy) and of the NMOS pair
(dummy, MN0, MN1, MN1, MN0, dummy) needs two fingers a device. Drawn that way, with nf=2 in the schematic and
the same W and L, the bias bench read 6.40 uA into IBAMP and IBBUF at tt against 6.73 uA with one finger
(`signoff run signoff/aegcsa_bias.toml`, extracted), and 6.03 to 6.71 uA over the corners against 6.44 to
6.98 uA. Schematic runs of each half alone gave 6.49 uA with only the PMOS split and 6.63 uA with only the
NMOS split. The cause was not traced further. Note that MP2 and MP3 copy MP1 at only 0.2 V source to drain
(see the note on the mirror ratio), so the copy depends on more of the device's parameters than a saturated
mirror would.

The single-finger mirrors were kept, because the channel was sized and signed off at the first currents.
The PMOS row is dummy, MP2, MP1, MP3, dummy, with the reference in the middle, so a linear gradient moves
MP2 and MP3 by equal and opposite amounts. The NMOS pair is dummy, MN0, MN1, dummy.
