# Amplifier taps too close to gate contacts and the well edge

The first amplifier layout had 14 errors in Magic's full rules. The substrate rail and the guard ring of the
input pair were drawn 0.11 um from the pair's gate poly, which meets the poly to diffusion rule, but the pair
has gate contacts at both ends and a poly contact needs 0.235 um to p+ diffusion (licon.9 with psdm.5a). The
n-tap rail also ended 0.1 um inside the n-well, against 0.18 um (diff/tap.10).

Fix: the rail and the ring sit 0.29 um from the pair's gate contacts, and the n-tap rail ends 0.3 um inside
the well. Magic's full rules and the KLayout deck then find no error.
