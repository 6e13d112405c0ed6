# Rf gate near VSS at ss_cold

The first Rf was a 0.42/8 um lvt PMOS. With its replica at 50 nA the gate voltage VRF was 0.07 V at ss_cold,
because the long narrow device needs about 0.85 V of source-gate voltage there, and the operating point failed
to converge at that corner.

Fix: Rf and its replica are 2/2 um lvt PMOS, which reach 10 MOhm in weak inversion with VRF at 0.22 V at
ss_cold and near 0.48 V at tt. The replica sets Rf between 7 and 12 MOhm at the four corners (replica
sweep at 50 nA per 10 copies, schematic).

Note that pfet_01v8 at L of 0.5 um or more has a threshold near 1 V in this kit, so every PMOS in the
analog path is pfet_01v8_lvt.
