<!-- written by make datasheet-plots (doc/plots/datasheet_plots.py) from doc/plots/far_stray.sp; every block extracted, hand-written top; tt -->

| Stray at FAR | Rise 10-90 % | Peak step | Settled step | Overshoot |
|---|---|---|---|---|
| none | 11.4 ns | 594 mV | 592 mV | 0.3 % |
| 2 pF | 11.7 ns | 610 mV | 592 mV | 3.0 % |
| 5 pF | 14.2 ns | 642 mV | 592 mV | 8.4 % |
| 10 pF | 17.4 ns | 666 mV | 592 mV | 12.5 % |
| 20 pF | 21.7 ns | 679 mV | 592 mV | 14.7 % |
