* aegcsa_frontend

.subckt aegcsa_frontend VDD VSS IREF IN OUT FAR BUF_EN INJ0 INJ1 INJ2 INJ3 GAIN_LO SHAPED PEAK PD_RST

* charge amplifier macro, with the nets that the next stage takes from it
xchannel VDD VSS IREF IN OUT FAR BUF_EN INJ0 INJ1 INJ2 INJ3 GAIN_LO VCM VRF IBSH IBPK aegcsa_channel

* cr-rc shaper, out's only load on chip
xshaper VDD VSS IBSH VCM VRF OUT SHAPED aegcsa_shaper

* peak detector for the adc
xpeak VDD VSS IBPK SHAPED PD_RST PEAK aegcsa_peak

.ends
