# Slivers from a channel cell painted twice

A second run of the channel script, by hand in build/layout with the VDD rail of the channel moved up by
0.3 um, reported via1 and via2 spacing (via.2, via2.2) and metal2 spacing (met2.2) on slivers 0.01 to 0.02 um
wide at the rail's vias, and capm.11 at the end of the VDD trunk that had already been moved clear of the
bias block's capacitor. None of these shapes was in the script.

The cause was `load aegcsa_channel -force`, which read the cell that the first run had saved, so the new
wires were painted over the old ones. make removes the target before it runs a script, so only a run by
hand met it.

Fix: the script deletes any saved aegcsa_channel.mag before it loads the cell. The next run of
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/aegcsa_channel.tcl`
in build/layout reported no error in Magic's full rules.
