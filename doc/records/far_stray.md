<!-- written by make datasheet-plots (doc/plots/datasheet_plots.py) from doc/plots/far_stray.sp; drawn macro, one flat extraction; tt -->

| Stray at FAR | Rise 10-90 % | Peak step | Settled step | Overshoot |
|---|---|---|---|---|
| none | 11.4 ns | 593 mV | 592 mV | 0.2 % |
| 2 pF | 11.6 ns | 607 mV | 592 mV | 2.5 % |
| 5 pF | 14.0 ns | 638 mV | 592 mV | 7.8 % |
| 10 pF | 17.1 ns | 663 mV | 592 mV | 11.9 % |
| 20 pF | 21.3 ns | 676 mV | 592 mV | 14.3 % |
