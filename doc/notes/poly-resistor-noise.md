# Poly resistor noise in .noise

The kit's res_high_po_0p35 had been seen silent in ngspice's .noise, which would leave the amplifier's nulling
resistor and the bias block's poly resistors out of the noise bench's ENC. A lone res_high_po_0p35 of l 21 um
with 1 uA through it at tt, with .noise from 1 to 3 kHz, gave two answers:

| Models | Resistance | Output noise |
|---|---|---|
| the kit's ngspice library (libs.tech/ngspice/sky130.lib.spice, section tt) | 24.04 kOhm | 0 V/rtHz |
| the kit's combined continuous models, as in every bench's header | 21.86 kOhm | 19.03 nV/rtHz |
| a plain 21.86 kOhm resistor | | 19.03 nV/rtHz |

Cause: the ngspice library writes the resistor with its voltage coefficient, as resistances that are
expressions of the voltage across them, and ngspice turns those into behavioural sources, which make no
noise. The combined models write it as the scalable res_high_po with sheet-resistance models, which make
thermal noise, and leave the voltage coefficient out.

The benches load the combined models, so the noise bench's enc_e already holds the poly resistors. `make
noise-poly` runs the noise bench on the netlist as it is, with plain resistors of the measured values in place
of the poly ones, and with those plain resistors silent (doc/records/noise_poly.csv). The kit and plain runs
agree within 0.8 e at tt, ss_hot, ss_cold and ff_cold, and the poly resistors add 2.8 to 6.8 e to the ENC
(115 to 208 e on their own, in quadrature), the most at ss_hot.
