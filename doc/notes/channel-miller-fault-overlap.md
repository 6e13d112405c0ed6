# Miller fault against the drawn macro

Once the channel was listed with its layout, the planted Miller fault (four plates in place of one) built its
amplifier as a column of four plates, as before. In the macro that column grew east into the VDD trunk, so
Magic's full DRC of the channel found capm.11 errors and signoff refused the extraction: "aegcsa_channel can't
be extracted: the ports VDD and OUT are shorted" (pulse at tt on a patched copy). The rise row would then have
failed for the short, not for the fault.

Fix: the patch draws the four plates as a row, which grows north beyond the macro's edge, away from the other
blocks. The generator leaves the plates of a row apart, so the patch joins the bottom plates on metal3 across each
gap and the top plates on metal4 round the bottom plate's own metal4 strip. The patched amplifier is DRC and LVS
clean, the patched macro has no DRC error, and the pulse bench reads a rise of 36.4 ns at tt (patched copy, flat
extraction). The fault is caught by rise and model_rise in the full sign-off run.
