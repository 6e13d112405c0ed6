# Gain switch contacted at both ends

The first amplifier layout with the second sink leg had 3 errors in Magic's full rules, all metal1 minimum area
(met1.6) on one small pad at the bottom of M9, the switch of W 20 um in two fingers at L 0.15 um
(`make build/layout/aegcsa_amp.mag`).

At L 0.15 um two gate contacts do not fit side by side, so the kit's generator contacts the two fingers at
opposite ends even with topc 1 and botc 0: the right gate at the top and the left gate at the bottom. The two
gates are not joined inside the cell, and the bottom contact's metal1 is a lone pad of 0.29 by 0.23 um
(0.067 um2, against 0.083 um2).

Fix: a strip of poly across the top joins the left gate to the right gate's contact, where GAIN_LO is strapped,
and the bottom pad is drawn 0.44 um tall. Magic's full rules and the KLayout deck then find no error, and LVS
matches both fingers on GAIN_LO (signoff run of the aegcsa_amp configuration).
