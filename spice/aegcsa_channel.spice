* aegcsa_channel

.subckt aegcsa_channel VDD VSS IREF IN OUT FAR BUF_EN INJ0 INJ1 INJ2 INJ3

* references, vcm and rf gate
xbias VDD VSS IREF IBAMP IBBUF VCM VRF aegcsa_bias

* csa core
xamp VDD VSS IBAMP VCM IN OUT aegcsa_amp
xfeedback VDD IN OUT VRF aegcsa_feedback

* bootstrap buffer, sensed at the far electrode pin
xbuffer VDD VSS IBBUF IN VCM FAR FAR BUF_EN aegcsa_buffer

* test charge
xinject VDD VSS INJ0 INJ1 INJ2 INJ3 IN aegcsa_inject

.ends
