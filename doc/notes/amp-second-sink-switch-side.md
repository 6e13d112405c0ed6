# Side of the second sink's switch

A first placement of the quarter range's second sink put the switch between M8's source and VSS, with M8's drain
on OUT. In a deck that added the branch and the sink beside the extracted blocks (ss_hot, GAIN_LO low, 0.6 pC,
10 pF detector, bootstrap on), the rise grew from 13.55 to 14.51 ns and the gain from 0.881 to 0.886 mV/fC,
although the leg carried no current. With the switch off, M8's drain still swings with OUT, and its gate-drain
overlap couples OUT into IB, the gate line that M7 and the tail share, while its source floats.

Fix: the switch M9 sits on the drain side, between OUT and M8's drain. With GAIN_LO low OUT sees only M9's small
drain, and M8's drain rests at VSS. The same deck read 13.65 ns and 0.882 mV/fC. The rise at ss_hot in the full
sign-off run, with every block extracted and the feedback's branch drawn, is 13.85 ns.
