# Block runs stopped by a kit parameter check

The model bench's own decks first ran with only num_threads set in their start-up file. At ss_cold and
ss_hot the bias run stopped with "Pclm = -0.000756835 is not positive" from the BSIM4 parameter check, while
the benches of the channel ran the same devices. The kit's ngspice start-up file (libs.tech/ngspice/spinit)
sets ngbehavior=hsa and ng_nomodcheck, and the decks lacked both.

Fix: model/fit.py writes those two settings, with the model's OSDI file, into the start-up file of its run
folder. Every block run then passes at the four corners.
