# Sink gate driven by an integrating OTA

The first peak detector drove the sink's gate from a two-stage OTA with Miller compensation, with a 20 kOhm
resistor in series with Ch for the loop's zero. The loop then had two integrators (the OTA and Ch). At the peak
the sink's gate has to fall by about 0.2 V, from the current that tracks the falling edge to none, and an
integrator can only move it by holding an error at its input. The sink therefore kept pulling after SHAPED had
turned, and the held level fell 5 mV below SHAPED's extreme on a 200 mV pulse. The same happened when PD_RST
fell: the sink still carried the pull-up's 2 uA while its gate came down, and PEAK dropped 20 mV before the
pulse (scratch transient, tt, schematic). A high DC gain alone does not help, because with Ch as a second
integrator the OTA's gain near 1 MHz must stay near one for stability.

Fix: the OTA's output current goes into an NMOS diode and the sink mirrors it, so Ch is the loop's only
integrator and the sink's current follows the error with no memory. The loop is closed from PEAK, so the
follower's offset and its level-dependent error are inside it. The static error in reset, the pull-up's current
over the OTA's transconductance, is removed by a copy of the pull-up current fed into the sink diode, so that
the sink balances the pull-up with no OTA current, as it ends every hold.

The copy was later made three quarters of the pull-up, so that the OTA supplies the rest in reset and brings Ch
to its zero-current level once PD_RST falls (peak-reset-balance.md). An equal copy left the reset level at the
mercy of its mismatch.
