# Co-simulation found no channel model under signoff

The logic bench writes a .spiceinit in its run folder that loads build/model/aegcsa_channel.osdi. Run by hand it
passed, but under `signoff sim` ngspice stopped with "Unable to find definition of model channel". signoff sets
SPICE_USERINIT_DIR to a folder of its own, so ngspice read signoff's .spiceinit and never loaded the model.

Fix: the bench starts ngspice with SPICE_USERINIT_DIR set to its own run folder. The command exited non-zero on
the failed run, so no figure was reported.
