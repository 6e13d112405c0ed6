# Mismatch samples rerun outside signoff draw other values

A scratch rerun of one mismatch sample of the tail bench, made by calling `ngspice -b run.sp` in a copy of
the sample's run folder, read a tail of 1.30 % where the row had printed 5.38 % for the same deck and seed.

Cause: under `signoff sim` ngspice reports "Compatibility modes selected: hs a"; a plain call in the copied
folder reports none. The kit's mismatch parameters are drawn while the netlist is read, and the two modes draw
different values from the same `.option seed`. The deck is the same; the part is another one.

Fix: a scratch rerun of a sample puts a .spiceinit beside the deck with `set ngbehavior=hsa`, and checks first
that the unchanged deck prints the row's own figure (5.38 % for sample 1 of the tail bench). Adding a voltage
source, or a port, keeps the draws; adding or removing a transistor or a resistor of the kit moves every draw
after it, so such a change is compared over all the samples and not sample by sample. Three earlier records of
the tail with mismatch were made without it and are withdrawn (shaper-tail-mismatch.md). The variants in
peak-ratio-mismatch.md were run in scratch copies whose way of calling ngspice was not recorded.
