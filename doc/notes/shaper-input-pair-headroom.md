# Shaper amplifiers: no tail headroom for a PMOS input pair

The first cut of A1 and A2 had lvt PMOS input pairs (W 40 L 1, 15 uA a side) with their tail source at VDD, an
NMOS mirror load and an NMOS output stage. At ss_cold the operating point of the shaped bench's circuit
(extracted channel, schematic shaper) put the tail node at 1.617 V against a VDD of 1.71 V, so the tail
source had 0.09 V across it. VCM sits at 0.911 V there, and the pair needed 0.71 V of source-gate voltage at
-40 C, which leaves 0.8 V - 0.71 V for the tail.

Fix: both amplifiers take an lvt NMOS pair of the same size with an lvt PMOS mirror, a PMOS output device and
an NMOS sink, all biased from the IBIAS diode. The tail node then sits at 0.30 V at ss_cold and 0.40 V at tt,
and A2's NMOS sink still holds its output down near 0.2 V.
