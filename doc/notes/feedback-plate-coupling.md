# Feedback capacitance low after the first extraction

Cf was first drawn as a 20 um square MIM. The drawn block failed LVS against the schematic's 21.25 um MIM, and
once the schematic followed the drawing its extracted IN to OUT capacitance was 0.848 pF at tt, 7.4 % under the
kit MIM of 21.25 um square in the same deck (ratio 0.922 to 0.931 over the corners). The 20 um MIM alone is
0.812 pF, and Magic extracts 36 fF more between IN and OUT, most of it from the generator's bottom-plate contact
strip on metal4, 1.2 um from the top plate along one whole side, and from the fringe of the top plate onto the
bottom plate's margin.

Fix: the MIM is drawn and netlisted at 20.81 um square (0.878 pF at tt). With the 39 fF that Magic extracts
between its plates the block measures 0.917 pF at tt, and its ratio over the 21.25 um kit MIM is 0.997 to 1.007
at the four corners (feedback bench, extracted). Because the coupling does not follow the MIM corners, the ratio
falls at cap high and rises at cap low by about half a percent.

Note that the schematic's Cf alone is now 4.2 % low. The channel reads 1.030 mV/fC at tt and 1.170 mV/fC at
ff_cold with the feedback schematic (pulse bench, --schematic, no mismatch), so the channel is only meaningful
with the extracted feedback, which its configuration names.
