# Via enclosures in the feedback's stacks

The first feedback layout had 24 errors in Magic's full DRC: metal2 and metal3 enclosure of via2 (via2.4a,
met3.4) and metal1 enclosure of the n-well ring's contact (met1.4, met1.5). The vias had been painted as bare
contact boxes inside wires no wider than the cut's own surround.

Fix: each via stack gets a 0.7 um square pad on every metal that it joins, and the VDD metal1 over the ring's
contact reaches 0.1 um past it on the long axis and 0.06 um across. Magic's full DRC and the KLayout deck then
report no error.
