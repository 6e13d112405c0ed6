# Bit 3 light against bit 0 in the first extracted array

With IN buses only in the gaps above and below the core, the extraction gave 1.41 fF between IN and D0 for
the centre unit and 1.51 fF a unit for bit 3, whose units all sit in the outer core rows next to those buses.
Buses in every gap of the core reversed the error: bit3_ratio read 0.9961 at tt (inject bench on the
aegcsa_inject configuration, 3.08 um units). A run with the row lines removed, so that each bottom plate
extracted as its own net, showed why. The core's west column missed 0.07 fF because no bus crossed the gap
on its west side, the east column missed 0.13 fF because its neighbour is a dummy whose top plate is on VSS,
and the metal2 lines reached IN through the open part of each gap, so the bits with long lines gained up to
0.06 fF a unit.

Fix: the buses run on over the gap west of the core, and each bottom plate runs 1.84 um west over the lines,
which leaves a slot of 0.4 um in every gap. bit3_ratio is 0.9980 at tt and 0.9977 to 0.9983 at the four
corners (signoff run of the aegcsa_inject configuration, 3.01 um units). The east column's shortfall is left,
because only an active top plate beside it would match it and that puts a unit's worth of capacitance on IN.
