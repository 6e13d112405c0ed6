# Block runs stopped by a kit parameter check

The model bench's own decks first ran with only num_threads set in their start-up file. At ss_cold and
ss_hot the bias run stopped with "Pclm = -0.000756835 is not positive" from the BSIM4 parameter check, while
signoff's own benches ran the same devices. signoff starts its decks with ng_nomodcheck and ngbehavior=hsa
for this kit.

Fix: model/fit.py writes the same start-up file, with the model's OSDI file, into the folder of its runs.
Every block run then passes at the four corners.
