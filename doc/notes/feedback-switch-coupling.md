# Switch coupling between the feedback's two ranges

The drawn switch S extracts 14.2 fF between X2 and IN. With S off, X2 follows OUT through Cf2, so this
capacitance adds to Cf in the default range and is shorted out in the quarter range. The default range then
reads Cf plus 14.2 fF and the quarter range only 4 Cf, and without a fix range_cap_ratio read 3.934 to 3.947
against at least 3.96 (feedback bench on the aegcsa_feedback configuration, every corner, extracted, plates
of 20.62 um and no comb).

Most of the coupling comes from the stripes of S. The switch is 100 um wide in each device, and across every
gate a source stripe faces a drain stripe over the whole finger. Extracting one generator device alone gave
15.3 fF between its stripes for the nfet (W 10 um, nf 10, L 0.15 um) and 11.4 fF for the pfet (L 0.35 um) with
the generator's metal1 on every stripe, and 6.1 and 4.5 fF with local interconnect only. In the block, a
variant with metal1 on every stripe (run in a copy, not DRC clean) extracted 31.5 fF between X2 and IN and a
ratio of 3.857 to 3.884 (same bench). The stripes are therefore left on local interconnect and contacted only
where a metal2 band of their own net crosses them, two bands a net, which gives the 14.2 fF. The other 2 fF
come from the bands, the facing edges of the top plates and the two stubs.

Fix: a comb of 24 metal1 and metal2 fingers beside the inverters adds about 52 fF from X2 to OUT, about four
times what X2 has to IN, which restores the ratio. Both are wiring and do not follow the MIM corners, so the
ratio holds at every corner: 3.997 to 4.001 (same bench, extracted). The comb is in the layout only. The
schematic has neither the coupling nor the comb, and its ratio is four by construction.

Note that bare local interconnect puts up to 3.7 um of stripe in series with each finger. The
capacitance-only extraction does not see it, and it was not checked with a resistance extraction.
