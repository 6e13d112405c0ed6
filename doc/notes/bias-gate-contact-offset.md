# Bias devices placed by their bounding box

The first bias layout had 57 errors in Magic's full rules (`make build/layout/aegcsa_bias.mag`): metal1
spacing (met1.2) between the drain-to-gate straps of the 20 replica devices and their drain contacts, and one
metal1 width error (met1.1) at the end of the sink's gate contact. Every device with gate contacts on one side
only (topc or botc off) is centred by the generator on its bounding box, so its channel sits off the
placement point: 0.155 um for the nfet of L 0.5 um and the L 19 um sink, 0.18 um for the lvt pfets of L 1 and
2 um. The straps had been drawn for a channel on the placement point, 0.18 um too high.

Fix: the script places each of these cells by its channel, with the offset of its cell. Magic's full rules
then find no error, and LVS matches.
