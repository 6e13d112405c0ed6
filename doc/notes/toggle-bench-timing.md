# Toggle bench read the enable before OUT had returned

The first toggle bench raised BUF_EN 20 us after a 0.6 pC pulse. Rf returns a full-scale step at its current
limit of a few nA, so OUT was still 0.45 V below IN at the change and the settle time was never reached. Its
pulse was also 1.9 ns long, 0.57 pC.

Fix: BUF_EN rises 175 us after the pulse, and the pulse is a full 2 ns of 300 uA.

Each pulse was later moved to 105 us after its change of BUF_EN, past the 100 us row, and the enable to 300 us
after the disabled pulse (case 16 of doc/design_review.rst).
