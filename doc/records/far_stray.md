<!-- written by make datasheet-plots (doc/plots/datasheet_plots.py) from doc/plots/far_stray.sp; drawn macro, one flat extraction; tt -->

| Stray at FAR | Rise 10-90 % | Peak step | Settled step | Overshoot |
|---|---|---|---|---|
| none | 11.5 ns | 593 mV | 592 mV | 0.3 % |
| 2 pF | 11.8 ns | 610 mV | 592 mV | 3.0 % |
| 5 pF | 14.2 ns | 641 mV | 592 mV | 8.3 % |
| 10 pF | 17.5 ns | 666 mV | 592 mV | 12.4 % |
| 20 pF | 21.8 ns | 679 mV | 592 mV | 14.7 % |
