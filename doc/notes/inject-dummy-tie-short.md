# Dummy ring tied onto a driver line

After the pitch of the array grew, LVS of aegcsa_inject reported one net fewer in the layout, with a driver's
bottom plates and devices on VSS. The metal3 strap that ties the dummy ring to the VSS rail had been placed at
the x of the centre column, and the wider pitch moved it onto the metal3 that carries D2 up from its driver.

Fix: the strap's x is taken halfway between the D2 and D3 verticals, so it follows the drivers. LVS then
matches.
