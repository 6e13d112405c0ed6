# Tail gate filter too far from its well tap

MF1 and MF2 stand in an extension of the mirror's n-well, whose only tap is the row under VDD at the top of the
block. With the devices centred 12.8 um up, their pdiff ended 15.2 um from that tap, and Magic's full DRC
reported LU.3 (pdiff to n-tap less than 15 um) twice.

Fix: the filter is centred at 13.0 um, which brings the lower end of its pdiff to 14.6 um from the tap.

Each filter device is L 10 um, two in series, because a single L 20 device does not fit the space beside the
tails standing up, and because ngspice found no model bin for the lvt PMOS at W 0.42 um and L 30 or 40 um with
the kit's models as signoff loads them.
