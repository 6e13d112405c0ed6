# Channel LEF twice the size of the macro

The first LEF that the channel script wrote gave `SIZE 256.000 BY 260.000` for a macro of 128 by 130 um.
The script set the FIXED_BBOX property to the outline in Magic's internal units of 0.005 um, and
`lef write` read the values as 0.01 um units, so the outline doubled. A block placed from that LEF would
have reserved four times its area.

Fix: the property is not set. Pins and trunks reach all four edges, so the cell's own extent is the
outline, and `lef write` gives `SIZE 128.000 BY 130.000`. signoff's lef check reads it as 128 by 130 um
(`signoff run signoff/aegcsa_channel.toml -j 2`).
