# A1's phase margin with a 1.3 pF Miller capacitor

With a 25 um Miller MIM (1.3 pF) and a 2 um nulling resistor (2.9 kOhm) in both amplifiers, the shaperloop
bench at tt (schematic shaper, extracted channel) gave 41.5 deg for A1 at 18.5 MHz and 59.6 deg for A2.
A1's loop closes through Cs onto VG, where Cd and the input pair's gate hang, so its feedback factor stays
near 0.65 at high frequency while its output carries Cs in series with Cd and the 45 kOhm of R2i.

Fix: both Miller capacitors are 35 um (2.5 pF) with a 4 um nulling resistor (4.9 kOhm). The same bench then
reads 78 deg for A1 and 97 deg for A2 at tt, and 75 deg or more for both at ss_cold, ss_hot and ff_cold.
