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

Candidates, measured on an edited copy of the same extraction at tt before anything was drawn:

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

## Built

MN0 and MN1 are W 4 um and L 2 um in two fingers each, with the drain in the middle, between two dummies of
the same finger. MNRF is L 17.5 um. In the buffer MB still sets the tails' current, but the tails' gates
(TAIL_GATE) are fed from MB through MF1 and MF2, two pfet_01v8_lvt of W 0.42 um and L 10 um in series with
their gates on VSS and their well on VDD, and MCAP, an NMOS of W 18 um and L 5.5 um, holds TAIL_GATE to VSS with
about 0.85 pF. MB moved beside the tails, and the macro's IBBUF strap follows the buffer's IB pin. The capacitor
is there for the buffer's gain at 10 MHz (doc/notes/buffer-tail-gate-coupling.md).

Shaped ENC at SHAPED (shapednoise bench, channel extracted):

| Figure | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| enc_e | 1518 e | 1345 e | 1679 e | 1538 e |
| enc_bias_chain_e | 722 e | 138 e | 696 e | 148 e |
| enc_buffer_e | 326 e | 335 e | 342 e | 351 e |
| enc_buffer_pair_e | 380 e | 381 e | 426 e | 426 e |

The tails now count under the buffer, because their gates are on a net of the buffer's own. The CSA's share
through the ideal 1 us CR-RC of the first run, on the channel's extraction, fell from 948 to 599 e at tt and
from 987 to 669 e at ss_hot, from 945 to 543 e at ss_cold and from 894 to 516 e at ff_cold. At tt MF1 and MF2 give 71 e each, MB 43 e,
MN0 17 e and MN1 14 e.

The outputs of the bias block rise by 2.4 to 5.0 % over the corners (bias bench loads on the schematic, 6.95 uA
at tt), because the longer MN1 copies MN0 more closely at its 0.2 V drain. On the channel's extraction the
supply current rises by 2.2 to 4.3 % over the corners and VRF falls by 2.3 to 6.0 mV. MNRF at L 19 um falls in
a model bin with a negative Pclm at ss, which ngspice runs only with ng_nomodcheck set, as signoff sets it. At
L 17.5 um it does not.

Every channel row is met at the four corners (pulse, noise, loop, power, startup, supply, toggle and range
benches, testmode and model at tt, channel extracted). The rows that moved most are FAR's step after a change of
BUF_EN, 62.9 mV at ss_hot where it was 40 mV, because the enable kicks TAIL_GATE and the filter lets it back
slowly, and the buffer's own row at 10 MHz, 4.91 % at ss_cold where it was 4.65 % at worst. The unshaped ENC
of the noise bench fell from 2651 to 2294 e at tt and from 2957 to 2630 e at ss_hot.
