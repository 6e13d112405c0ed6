<!-- written by make datasheet-plots (doc/plots/datasheet_plots.py) from doc/plots/far_stray.sp; extracted amp, buffer and feedback; tt -->

| Stray at FAR | Rise 10-90 % | Peak step | Settled step | Overshoot |
|---|---|---|---|---|
| none | 11.4 ns | 593 mV | 591 mV | 0.3 % |
| 2 pF | 11.9 ns | 614 mV | 591 mV | 3.8 % |
| 5 pF | 14.4 ns | 647 mV | 591 mV | 9.5 % |
| 10 pF | 17.6 ns | 671 mV | 591 mV | 13.5 % |
| 20 pF | 21.7 ns | 683 mV | 591 mV | 15.5 % |
