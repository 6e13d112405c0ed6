# Crossings

The rows of the specification are judged by CI at tt, ss_cold, ss_hot and ff_cold. The crossings below are the
other combinations that the specification's ranges allow: the slow process at the high supply and cold, the
fast process at the low supply and hot, and each MOS corner against the other passive corner. Each block's
shortest bench was run once at each of them, outside CI, with `make crossings`, on the channel with the drawn
amplifier, buffer and feedback extracted and the bias and injection blocks as schematics. The commands and their
output are in build/crossings after that run, one log per configuration and crossing (for example
`signoff sim crossings/aegcsa_crossings.toml inject pulse loop power startup --corner ff_hot_vddlow --samples 0`).
The configurations in crossings/ add these corners to the ones that CI judges.

This page is written by `python3 crossings/report.py` from those logs. Mismatch samples are not run here.

| Crossing | Conditions | Gain (mV/fC) | Rise (ns) | Rise ratio | PM csa on, off (deg) | PM buffer (deg) | 1 - Ab at crossover (%) | Power (mW) | Start-up (ms) | Code 15 (pC) | Bit weights (%) | Amp UGF (MHz) | Buffer 1 - Ab at 10 MHz (%) | Cf ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_vddhigh | ss, 1.89 V, -40 C, res and cap high | 0.8804 to 0.8814 | 10.24 | 0.2877 | 97.53, 105.3 | 95.11 | 2.06 | 2.755 | 3.549 | 0.7373 | 0.008033 | 321.7 | 4.131 | 0.9973 |
| ff_hot_vddlow | ff, 1.71 V, 85 C, res and cap low | 1.114 to 1.115 | 12.64 | 0.252 | 95.29, 97.85 | 92.74 | 3.232 | 1.906 | 2.286 | 0.4748 | 0.00369 | 108 | 4.227 | 1.003 |
| ss_cold_caplow | ss, 1.71 V, -40 C, res and cap low | 1.114 to 1.115 | 9.859 | 0.2646 | 106.9, 100.4 | 96.08 | 3.22 | 2.159 | 2.601 | 0.4748 | -0.00356 | 231.8 | 4.606 | 1.007 |
| ss_hot_caplow | ss, 1.71 V, 85 C, res and cap low | 1.114 to 1.115 | 12.57 | 0.2508 | 96.31, 98.33 | 94.99 | 3.405 | 1.925 | 3.041 | 0.4749 | -0.002431 | 115.9 | 4.654 | 1.009 |
| ff_cold_caphigh | ff, 1.89 V, -40 C, res and cap high | 0.8798 to 0.8811 | 9.983 | 0.2797 | 96.81, 104.8 | 93.53 | 2.089 | 2.727 | 2.757 | 0.7373 | -0.004811 | 301.8 | 3.915 | 0.9972 |
| ff_hot_caphigh | ff, 1.71 V, 85 C, res and cap high | 0.8794 to 0.8803 | 13.43 | 0.2758 | 113.9, 101.6 | 96.33 | 3.142 | 2.151 | 2.872 | 0.6671 | -0.002286 | 146.6 | 4.225 | 0.994 |

No block stopped working and no row of the specification was missed at any crossing. The gain stays within
0.879 to 1.115 mV/fC, because the MIM corner moves Cf and nothing else moves it much, and the rise time stays
below 13.5 ns. The project's own row on the charge of code 15 (0.59 pC within 3 %) holds at tt only, by design:
at the crossings it reads 0.47 to 0.74 pC, as the MIM corner and the supply move every unit together, and the
bit weights stay within 0.01 % of binary, which is what the test mode reads.

Two faults were found and mended while these crossings were first run on the schematic. Bit 3's pull-up in the
injection array fell in a kit model bin with a negative mobility, and the inject bench's time step misread the
charge of a fast edge at the ff crossing. Both are described in doc/notes.
