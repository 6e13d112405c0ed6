# Plate size of the four-plate feedback

With the four plates at the single plate's 20.81 um, cf_ratio read 1.0179 at tt and 1.0110 to 1.0259 over the
four corners, above its limit of 1.01 at every corner (signoff run of the aegcsa_feedback configuration,
extracted). Each plate in the array still extracts about 40 fF of coupling between its own plates, as the single
plate did, but the switch adds 14.2 fF between X2 and IN, which counts in the default range (see the note on
switch coupling between the feedback's two ranges).

Fix: all four plates are drawn and netlisted at 20.62 um square, 0.864 pF each by the model at tt, and stay
equal. cf_ratio is 0.9998 at tt and 0.9930 to 1.0076 over the corners (same run). As before, the ratio falls at
cap high and rises at cap low, because about 6 % of the default range's capacitance is wiring that does not
follow the MIM corners.
