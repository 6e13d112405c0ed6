# Bias reference noise in the shaped ENC

A noise run of the channel's flat extraction at tt, with OUT referred to the input through the measured transfer
from the detector current and weighted by an ideal CR-RC of 1 us with exact pole-zero cancellation, gave the
CSA's share as 948.5 e. Three NMOS of W 2 um and L 0.5 um carried 62 % of its square, 95 to 96 % of it 1/f:

| Device | Net | Share | Electrons |
|---|---|---|---|
| MN0, reference diode | VBN | 23.8 % | 463 |
| MB, buffer tail diode | IB | 20.4 % | 428 |
| MN1, mirror device | NS1 | 17.4 % | 396 |

At ss_hot the same run gave 987 e, with the three devices at 55 %. The amplifier's tail diode, on the same chain, gave 19 e at tt, so the chain's noise reaches OUT through the buffer's
tails, which copy MB 90 times.

Cause: the reference and its copies have 1 um2 of gate each, and the buffer multiplies their current noise by its
mirror ratio.

Fix, measured on an edited copy of the same extraction at tt (not yet drawn):

| Change | CSA share | Note |
|---|---|---|
| none | 948.5 e | |
| MN0 and MN1 at W 8, L 2 | 735 e | VBN falls from 0.761 to 0.688 V and VRF rises from 0.477 to 0.510 V |
| tails' gates through 2 MOhm from MB, no added capacitance | 814 e | the resistor itself adds 372 e |
| tails' gates through 2 MOhm, 2 pF to VSS | 632 e | |
| MN0 and MN1 at W 4, L 2, MNRF at L 17.5, tails' gates through one pfet_01v8_lvt of W 0.42 and L 20 (gate on VSS) | 622 e | VRF 0.475 V |
| the same with 1 pF to VSS on the tails' gates | 594 e | |

MN0 at W 8 and L 2 keeps W/L but not its gate voltage, which moves the replica sink MNRF far off its current. W 4
and L 2 with MNRF shortened to 17.5 um keeps the replica within +3.4, -5.2, +4.0 and -0.2 % of today's at tt,
ss_cold, ss_hot and ff_cold (one-device decks of the diode at 10 uA and the sink at each corner's VRF). No single
long geometry tracks the W 2 / L 0.5 diode's temperature behaviour better than about 5 %. The filter device reads
14 MOhm at tt and 89 MOhm at ss_cold with zero drain-source voltage, so the tails' gates settle in well under
1 ms. A filter on the tails' gates removes the chain's noise and MB's together, which the ratio of 90 rules out
doing by area in the buffer.
