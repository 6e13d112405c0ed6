# Supply step reaches OUT through the buffer

The supply bench puts a 20 mV step with 10 ns edges on VDD with the channel idle and the detector on. OUT moves
by -8.05 mV at tt, -7.41 mV at ss_cold, -7.43 mV at ss_hot and -8.59 mV at ff_cold (supply bench, amp, buffer and
feedback extracted, bias and injection schematics). The row holds 10 mV; the design aims at 2 mV.

Cause. A deck run outside the benches at tt gave each block its own supply and drove one at a time with 1 V of
AC. The buffer's supply reaches OUT at -8.0 dB from 100 kHz to 1 MHz, and every other block at -36 dB or less
above 100 kHz (the bias block reaches OUT at -6.8 dB at 1 kHz and -21 dB at 10 kHz, through VCM's filter). The
buffer's five-transistor OTA moves FAR by -27.6 dB of its supply, because the PMOS mirror and the input pair's
drain at X see the whole supply change and only their output resistance opposes it. FAR then pushes charge into IN
through the detector, which the CSA amplifies by about Cs/Cf, ten times.

Tried in the same deck with the buffer's schematic in place of its extraction:

| Change | VDD to OUT, 100 kHz to 1 MHz |
|---|---|
| none | -8.1 dB |
| mirror PMOS L 1 um (W 80 um) | -12.4 dB |
| mirror PMOS L 2 um (W 120 um) | -13.9 dB |
| input pairs L 1 um (W 60 um) | -8.8 dB |
| mirror and input pairs at L 1 um | -13.9 dB |
| tail L 1 um | -7.3 dB |

Longer devices gain at most 6 dB, which would bring the step near 4 mV, and the larger pair loads IN and the
mirror node. No change was made, because the row is met at every corner with 14 % margin at ff_cold and the 2 mV
aim needs more than a longer channel (a cascoded mirror, for which VDD - VCM leaves no headroom at 1.71 V, or a
buffer supply filtered against VDD). The datasheet gives the figures.
