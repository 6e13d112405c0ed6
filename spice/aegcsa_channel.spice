* aegcsa_channel

.subckt aegcsa_channel VDD VSS IREF IN OUT FAR BUF_EN INJ0 INJ1 INJ2 INJ3 GAIN_LO
+ VCM VRF IBSH IBPK

* references, vcm and rf gate
xbias VDD VSS IREF IBAMP IBBUF VCM VRF IBSH IBPK aegcsa_bias

* csa core
xamp VDD VSS IBAMP VCM IN OUT GAIN_LO aegcsa_amp
xfeedback VDD VSS IN OUT VRF GAIN_LO aegcsa_feedback

* bootstrap buffer, sensed at the far electrode pin
xbuffer VDD VSS IBBUF IN VCM FAR FAR BUF_EN aegcsa_buffer

* test charge
xinject VDD VSS INJ0 INJ1 INJ2 INJ3 IN aegcsa_inject

.ends
