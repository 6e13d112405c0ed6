# Injection driver in a broken lvt bin

The inject bench at the ff crossing (1.71 V, 85 C) wrote "u0 at current temperature is not positive" to
bsim4v5.out for the bit 3 pull-up, a pfet_01v8_lvt of W 6.72 um, nf 8 and L 2.5 um. The same message came at
27 C and -40 C with ff parameters in a one-device deck. signoff's ngspice runs with ng_nomodcheck, so the run
went on with a negative mobility in that device instead of stopping.

Fix: the bit 3 pull-up is two devices of W 3.36 um, nf 4, each the same as bit 2's. No other lvt size of
the channel shows the message (one-device decks at ff and 85 C: W 60/nf 6, 40/4, 10/1 at L 0.5 um, and 2/2 um).
