# Bootstrap shortfall after extraction

With the drawn buffer in the channel, the loop bench's one_minus_ab_pct at the CSA crossover rose from
2.57 % (schematic buffer) to 2.89 % at tt, and the block bench at 80 MHz from 2.66 % to 2.92 %. At 10 MHz the
block bench moved only from 4.13 % to 4.19 %, because the output conductance sets the shortfall there.

About 0.06 % comes from the extracted devices, which are simulated finger by finger. The rest is wiring
capacitance spread over FAR, X, SA and FB, each adding 0.03 to 0.09 % when it is simulated alone. FAR itself
has about 11 fF to VSS and VDD. The SA and SB buses cross the tails' gate fingers on metal2, which puts
7.5 fF between each source node and IB.

No change was made, because the design review's row binds at 5 %. Should margin be needed, the tail source
buses can be moved off the gate fingers and the FAR risers shortened.
