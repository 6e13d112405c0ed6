// pins_in  = {pd_rst_in, test_en, rst_n, clk}
// pins_out = {pd_rst, done, inj[3:0]}
// d_cosim takes each vector msb first: [pd_rst_in test_en rst_n clk] and [pd_rst done inj3 inj2 inj1 inj0]
module aegcsa_sequencer_cosim (
  input  wire [3:0] pins_in,
  output wire [5:0] pins_out
);

  aegcsa_sequencer sequencer (
    .clk       (pins_in[0]),
    .rst_n     (pins_in[1]),
    .test_en   (pins_in[2]),
    .pd_rst_in (pins_in[3]),
    .inj       (pins_out[3:0]),
    .done      (pins_out[4]),
    .pd_rst    (pins_out[5])
  );

endmodule
