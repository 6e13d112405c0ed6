# Start-up bench stopped on the IREF node

With the reference current ramped together with VDD, the transient at ss_cold stopped with "timestep too
small" on the IREF node near 4 us. The ideal current source pushed 4 uA into the reference diode while VDD
was still below its threshold.

Fix: the bench turns IREF on over 10 us after the supply ramp, as a bench reference does once its own supply
is up. ready_ms still counts from the start of the supply ramp.
