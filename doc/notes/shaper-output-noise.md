# Shaper noise above A2's crossover

The first shaper drove SHAPED straight from A2. The shapednoise bench at tt (extracted channel, schematic shaper
with 1.3 pF Miller capacitors) read 2625 e, where about 1400 e had been expected. SHAPED's spectrum was
flat near 25 nV/rtHz from 1 to 100 MHz, as much output noise as the whole shaped band below 200 kHz. Above
the shaping band the feedback capacitor C2f takes A2's noise gain to one, so the noise of A2's pair, output
devices, nulling resistor and bias diode reaches SHAPED unfiltered up to A2's crossover near 15 to 25 MHz, and
the row integrates to 100 MHz. A 3 pF decoupling capacitor on IBIAS and a 5 pF Miller capacitor in A2 took it
only to 2160 e, with 4 % of gain lost to A2's lower loop gain at the shaping frequencies.

Fix: RO (20 um of res_high_po_0p35, about 20 kOhm) and CO (a 50 um MIM, 5 pF) form a 100 ns low-pass
between A2's output V2 and SHAPED, outside A2's loop, with R2f and C2f still taken from V2. The same bench then
read 1476 e, and the committed shaper reads 1491 e at tt and 1646 e at ss_hot, of which RO's own share is
175 e and 202 e. The pole adds about 0.15 us to the peaking time, which the shorter Rs Cs takes back
(shaper-peaking-time.md).
