# Filtered tail gates let the buffer's gain fall at 10 MHz

The first cut of the tail gate filter put MF1 and MF2 between MB and the tails' gates with nothing else on
TAIL_GATE. The buffer's own row, one minus the buffer gain at 10 MHz with the detector on FAR, rose to 5.29 % at
ss_cold against its limit of 5 % (buffer bench, buffer extracted), where it had been 4.65 % at worst.

Cause. SA follows the input at 10 MHz, and the 180 um tails couple it onto their gates through their gate-drain
capacitance. MB's 1/gm held the gates before. Behind 14 to 89 MOhm only the tails' own gate capacitance does,
so the tail current follows the signal.

Fix. MCAP, an NMOS of W 18 um and L 5.5 um with its gate on TAIL_GATE and everything else on VSS, adds about
0.85 pF. Copies of the extracted buffer at ss_cold with 36, 108 and 180 um2 of gate added gave 5.06, 4.86 and
4.76 %. The drawn block with MCAP gives 4.12 % at tt and 4.91 % at ss_cold (signoff run of aegcsa_buffer).
The capacitor also lowers the CSA's shaped noise from 622 to 596 e at tt in an edited copy of the channel's
extraction. With it the toggle bench at ss_cold gives 53.4 mV of FAR step and 13.8 us to settle.
