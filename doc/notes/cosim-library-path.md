# d_cosim library not found from the run folder

d_cosim resolves the path of the Verilator library from the working folder of the run, which is not the
project root, so the testmode bench first failed with "d_cosim failed to load simulation binary". ngspice does
not expand $ROOT in a model line.

Fix: make writes build/cosim/aegcsa_sequencer_model.spice with the library's absolute path, and the bench
includes it through ngspice's source path.
