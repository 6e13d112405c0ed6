# Crossings

The rows of the specification are judged by CI at tt, ss_cold, ss_hot and ff_cold. The crossings below are the
other combinations that the specification's ranges allow: the slow process at the high supply and cold, the
fast process at the low supply and hot, and each MOS corner against the other passive corner. Each block's
shortest bench was run once at each of them, outside CI, with `make crossings`, on the channel with every block
drawn and extracted. The commands and their
output are in build/crossings after that run, one log per configuration and crossing (for example
`signoff sim crossings/aegcsa_crossings.toml inject pulse loop power startup range --corner ff_hot_vddlow --samples 0`).
The configurations in crossings/ add these corners to the ones that CI judges.

This page is written by `python3 crossings/report.py` from those logs. Mismatch samples are not run here.

| Crossing | Conditions | Gain (mV/fC) | Rise (ns) | Rise ratio | PM csa on, off (deg) | PM buffer (deg) | 1 - Ab at crossover (%) | PM quarter range on, off (deg) | Quarter gain (mV/fC) | Range ratio | Quarter overshoot (%) | Power (mW) | Start-up (ms) | Code 15 (pC) | Bit weights (%) | Bit 3 over 8 bit 0 | Amp UGF (MHz) | Buffer 1 - Ab at 10 MHz (%) | Cf ratio | Cf with S on over off | VCM (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_vddhigh | ss, 1.89 V, -40 C, res and cap high | 0.8835 to 0.8846 | 10.35 | 0.288 | 98.18, 105.5 | 94.97 | 2.12 | 72.98, 130.2 | 0.2217 to 0.2221 | 3.987 | 0.4523 | 2.755 | 3.656 | 0.7218 | -0.1769 | 0.9982 | 325.9 | 4.131 | 0.994 | 3.998 | 1.007 |
| ff_hot_vddlow | ff, 1.71 V, 85 C, res and cap low | 1.112 to 1.113 | 12.51 | 0.2473 | 94.78, 98.05 | 93.24 | 3.229 | 100.9, 106.1 | 0.2797 to 0.2802 | 3.973 | 1.019 | 1.908 | 2.432 | 0.4759 | -0.2476 | 0.9975 | 114.7 | 4.227 | 1.011 | 3.975 | 0.911 |
| ss_cold_caplow | ss, 1.71 V, -40 C, res and cap low | 1.113 to 1.114 | 9.763 | 0.26 | 105.4, 100.7 | 97 | 3.24 | 102.4, 114.5 | 0.2791 to 0.2796 | 3.986 | 0.6857 | 2.16 | 2.7 | 0.4759 | -0.2361 | 0.9976 | 240.8 | 4.606 | 1.008 | 3.997 | 0.9112 |
| ss_hot_caplow | ss, 1.71 V, 85 C, res and cap low | 1.113 to 1.114 | 12.54 | 0.248 | 95.52, 98.52 | 95.42 | 3.417 | 100.1, 107.5 | 0.2793 to 0.2799 | 3.983 | 0.8072 | 1.927 | 3.204 | 0.4759 | -0.2415 | 0.9976 | 122.6 | 4.654 | 1.006 | 3.998 | 0.9116 |
| ff_cold_caphigh | ff, 1.89 V, -40 C, res and cap high | 0.883 to 0.8843 | 10.07 | 0.2795 | 95.74, 105 | 94.59 | 2.13 | 72.86, 129.1 | 0.2218 to 0.2221 | 3.984 | 0.5099 | 2.727 | 2.842 | 0.7218 | -0.1715 | 0.9983 | 306.3 | 3.915 | 0.994 | 3.998 | 1.006 |
| ff_hot_caphigh | ff, 1.71 V, 85 C, res and cap high | 0.8825 to 0.8835 | 13.61 | 0.2768 | 112.8, 101.7 | 96.16 | 3.112 | 106.5, 116.2 | 0.2218 to 0.2223 | 3.979 | 0.6764 | 2.151 | 3.035 | 0.6531 | -0.181 | 0.9982 | 154.9 | 4.225 | 0.9968 | 3.979 | 0.9102 |

No block stopped working and no row of the specification was missed at any crossing. The gain stays within
0.8825 to 1.114 mV/fC, because the MIM corner moves Cf and nothing else moves it much, and the rise time stays
below 13.7 ns. The quarter range's gain stays within 0.2791 to 0.2802 and 0.2217 to 0.2223 mV/fC at the two cap
corners, with the ratio of the ranges at 3.973 to 3.987. The project's own row on the charge of code 15 (0.59 pC
within 3 %) holds at tt only, by design: at the crossings it reads 0.476 to 0.722 pC, as the MIM corner and the
supply move every unit together, and the bit weights stay within 0.25 % of binary, which is what the test mode
reads.

One of the project's own rows missed at a crossing. The feedback's cf_ratio read 1.0111 at ff_hot_vddlow against
its limit of 1.01: at the fast corner the extracted IN to OUT capacitance with GAIN_LO low rises by about 2.8 fF
from -40 C to 85 C (1.0242 to 1.0270 pF with cap high), while the reference MIM does not move, and the same
crossings bring the ratio of the two ranges' capacitances down to 3.975 (doc/notes/feedback-crossing-cf-ratio.md).
The channel's gain at that crossing is 1.112 to 1.113 mV/fC.

Two faults were found and mended while these crossings were first run on the schematic. Bit 3's pull-up in the
injection array fell in a kit model bin with a negative mobility, and the inject bench's time step misread the
charge of a fast edge at the ff crossing. Both are described in doc/notes.
