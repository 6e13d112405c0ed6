# Model output range overflowed at the operating point

The soft output range was first written as ln(1 + exp(x)). In the first Newton steps of the operating point
the amplifier's swing reached a0 times the input error, several hundred volts, exp() overflowed, and
ngspice stopped with "Timestep too small" and trouble at node in.

Fix: the range uses a softplus function that never takes exp() of a positive number, so it grows linearly
far outside the range. The operating point then converges from any start.
