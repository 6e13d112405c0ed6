# Rise time longer with the extracted amplifier

With the amplifier's extracted netlist in the channel, the pulse bench's rise time at 0.6 pC went from 11.2 to
11.7 ns at tt and from 13.5 to 14.1 ns at ss_hot, while the charge gain moved by less than 0.1 %. Magic's
extraction adds 61 fF between Z and OUT, the two plates of CC, beside the MIM device itself, so the Miller
capacitance grew by 4.4 % and the amplifier's unity-gain frequency fell with it (286 to 280 MHz at tt in the
amplifier's own bench). With that one capacitor taken out of the extracted netlist by hand, the tt pulse bench
gave 11.35 ns, against 11.27 ns for the schematic without its wire loads. The margin to the 15 ns stretch row
at ss_hot had shrunk to 6 %.

Fix: CC is drawn 25.4 um a side instead of 26 um, in the schematic and the layout together, so that the drawn
MIM and the extracted coupling add up to the first cut's Miller capacitance. With all three drawn blocks
extracted the pulse bench reads 11.35 ns at tt and 13.65 ns at ss_hot.
