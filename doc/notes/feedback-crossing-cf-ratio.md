# Feedback capacitance at the hot fast crossing

At the crossing ff_hot_vddlow (ff, 1.71 V, 85 C, res and cap low), outside the four corners that CI judges, the
feedback's own row cf_ratio read 1.0111 against at most 1.01 (`make crossings`, feedback bench, extracted). The
extracted IN to OUT capacitance with GAIN_LO low rises by about 2.8 fF from -40 C to 85 C at the fast corner
(0.8141 to 0.8169 pF with cap low, 1.0242 to 1.0270 pF with cap high), while the kit MIM of the reference does
not move, and with GAIN_LO high it falls by about 8 fF, so the ratio of the two ranges drops from 3.998 to
3.975. Both move with temperature only where the MOS devices are fast, so the switch S and the Rf devices are the
likely cause. A one-device run at ff_hot_vddlow found S's two devices off at 19 pS between X2 and IN, so the
cause is not leakage; the devices' capacitances were not separated by a run.

No fix: the row holds at every corner that CI judges (0.9930 to 1.0076), and the channel's gain at the crossing
is 1.112 to 1.113 mV/fC, inside the specification's 1.15. Shrinking the four plates would move ss_hot, now 0.9930,
towards its lower limit.
