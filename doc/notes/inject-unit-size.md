# Injection unit sized from the drawn array

The first drawn array used units of 3.08 um square, near the size that a lone unit's extraction suggested
(22.04 fF by the model at 3.17 um plus 1.15 fF between its plates). Extracted, the array read 0.6088 pC for
code 15 at tt, and 0.6143 pC with 22.79 fF a unit once its gaps were shielded (inject bench on the
aegcsa_inject configuration, tt), above the 0.6077 pC limit of inject_charge. Besides the coupling inside each unit, the IN straps and buses over the gaps and the
bottom plates' west extensions add about 0.7 fF a unit between IN and its driver node, so Magic extracts
about 1.87 fF on top of the model's unit instead of 1.15 fF.

Fix: the unit was stepped in the drawing and the schematic together. Code 15 read 0.5851, 0.5887 and 0.5923 pC
at 3.00, 3.01 and 3.02 um (same bench, extracted). The unit is 3.01 um square, 19.97 fF by the model and
21.84 fF drawn. Note that the schematic alone now reads 0.539 pC, below the row, so inject_charge is only
meaningful with the extracted array, which the channel's configuration names.
