# Buffer bench biased above the channel's current

The first buffer bench sourced 10 uA into IB. On the schematic, 1 - Ab at 10 MHz then read 4.57 % at tt,
5.09 % at ss_cold and 5.45 % at ss_hot, above the block's 5 % row at both slow corners. The bias block's
buffer mirror delivers 6.4 to 7.0 uA in the channel (operating point of the schematic channel at the four
corners), so the bench ran the tails at about 1.5 times their current in the channel. At 10 MHz the
detector path from FAR back to IN leaves 1 - Ab set mainly by the buffer's output conductance over its gm,
and the output conductance grows faster with current than gm does.

Fix: the bench sources 7 uA into IB and sets VCM to 0.535 of VDD, as the bias block does. On the schematic
it reads 4.13, 4.54, 4.59 and 3.86 % at tt, ss_cold, ss_hot and ff_cold, within 0.05 % of
one_minus_ab_10mhz_pct in the channel's loop bench at the same corners. Note that the margin at ss_hot is
0.4 %, so a buffer biased higher than the bias block now delivers needs more output resistance (longer
devices) before this row holds.
