# Buffer mirror wells too close

The PMOS mirror M3 and M4 is drawn as two generator cells side by side, each with its own n-well. Magic's
full DRC reported nwell.2a and hvi.5 on the 0.39 um gap between the two wells, which must be 1.27 um apart
or joined.

Fix: the layout script paints one n-well across both devices, up to the tap row, so the mirror sits in a
single well.
