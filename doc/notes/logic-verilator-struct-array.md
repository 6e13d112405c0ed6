# Verilator crashed on the cycle bench's table of cases

The first cycle bench held its TEST_EN lows (width, phase and the number of clock edges that each one spans) in a
localparam array of a packed-free struct. Verilator 5.046 stopped with "Verilator internal fault, sorry" and exit
139 while elaborating it, before writing any C++.

Fix: the cases are three localparam arrays of plain integers, indexed together. The bench then built and ran.
