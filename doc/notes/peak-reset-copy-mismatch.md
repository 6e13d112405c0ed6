# Reset level set by the mismatch of the pull-up copy

The pull-up that resets the detector (2 uA onto the hold node) is balanced in reset by the sink, and a copy of
it is fed into the sink diode so that the OTA delivers no current then. Any difference between the pull-up and
its copy, or between the sink and its diode, must come from the OTA, and the reset level moves by that current
over the OTA's transconductance. This loop crosses near 2.5 MHz, so 1 % of difference is about 0.6 mV of
reset level by estimate, which is not there at the end of a hold.

Ten mismatch samples of the peakblock bench at tt gave a step ratio of 0.895 to 1.153 at 60 mV (sigma 8.6 %),
0.968 to 1.044 at 200 mV and 0.990 to 1.014 at 600 mV, with the sink diode and sink at W 1 / L 1 and the
pull-up devices at W 2 / L 4. Four times the area (sink pair W 2 / L 2, pull-up devices W 4 / L 4) halved the
spread (0.954 to 1.109 at 60 mV) but raised the ss_hot ratio at 60 mV from 1.012 to 1.033, because the larger
diode's gate charge is copied onto Ch each time the sink turns off.

Fixed by a copy of 3/4 of the pull-up and a step read from the armed level after PD_RST falls
(peak-reset-balance.md). The same ten samples now give 0.981 to 0.989 at 60 mV.
