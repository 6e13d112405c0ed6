// pins_in  = {test_en, rst_n, clk}
// pins_out = {done, inj[3:0]}
// d_cosim takes each vector msb first: [test_en rst_n clk] and [done inj3 inj2 inj1 inj0]
module aegcsa_sequencer_cosim (
  input  wire [2:0] pins_in,
  output wire [4:0] pins_out
);

  aegcsa_sequencer sequencer (
    .clk     (pins_in[0]),
    .rst_n   (pins_in[1]),
    .test_en (pins_in[2]),
    .inj     (pins_out[3:0]),
    .done    (pins_out[4])
  );

endmodule
