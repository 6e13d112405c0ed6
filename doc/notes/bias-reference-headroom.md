# Bias reference out of headroom at ss_cold

The first bias block stacked two NMOS diodes to make the cascode gate. At ss, 1.71 V and -40 C each diode
needs about 0.81 V for 10 uA, so the IREF node was driven to 1.77 V, above VDD, and the channel's operating
point did not converge at that corner.

Fix: the reference is one diode (MN0) with a 20 kOhm poly resistor (RC) between it and the IREF pin. The pin
sits one Vdsat above VBN and serves as the cascode gate of MN1C. The PMOS cascode gate comes from the same
kind of level shift (RP). The operating point now converges at all four corners.
