# Bias current of the next stage

The shaper and the peak detector were first sized with an ideal 10 uA into IBIAS. The bias block's two new
outputs copy the amplifier's and the buffer's, so they deliver 6.7 to 7.3 uA over the corners (bias bench,
extracted), and in the frontend the shaper's amplifiers would have run at two thirds of their design current.

Fix: the mirrors inside the blocks take about 7 uA as it comes. The shaper's tail and output sinks grew from 6 and 12
to 9 and 18 fingers of 4 um beside the diode's two, and the peak detector's copy to its PMOS diode and its reset
current source grew by half, so that every branch carries the current it was designed for. The block benches of
the peak detector feed 6.7 uA for the same reason.
