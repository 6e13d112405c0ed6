# Peak detector at 0.17 V

With the OTA's lvt pair at W 4 / L 1, its well on the tail, and a sink diode of W 0.42 / L 1, PEAK stayed at
0.22 V when SHAPED was held at 0.17 V, in reset and armed (operating point, tt, schematic). The sink diode
needs about 0.65 V at 1.6 uA, while the tail sits only one source-gate voltage of the pair above the input, so
the pair's drain on the diode left it no headroom.

Wells at VDD on both pairs lift the tail by the body effect and fixed the low end, but then the tail reached
1.686 V with SHAPED at 0.95 V at ss_cold (1.71 V) and 1 uA pushed into the hold node, its current source lost
its headroom, and the armed loop opened with PEAK at 1.40 V. With the OTA's well back on its tail it still
opened there (PEAK at 1.14 V).

Fix: the OTA's pair is W 32 / L 2 with its well on the tail, so its source-gate voltage stays small at the top,
the sink diode and sink are W 1 / L 1 (lower gate voltage at the reset current), the OTA's mirror is W 8 / L 8,
and only the follower's pair has its well at VDD. The loop then stays closed from 0.15 V to 0.95 V at the four
corners, with PEAK within 30 mV of SHAPED while 0.5 uA is pushed into the hold node (operating points of the
loop bench's circuit, schematic), which is the current the loop bench uses.
