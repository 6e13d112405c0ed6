module aegcsa_sequencer_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       test_en = 1'bx;
  logic       pd_rst_in = 1'b0;
  logic [3:0] inj;
  logic       done;
  logic       pd_rst;
  int         cycle = -1;
  int         samples = 0;

  aegcsa_sequencer sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .test_en   (test_en),
    .pd_rst_in (pd_rst_in),
    .inj       (inj),
    .done      (done),
    .pd_rst    (pd_rst)
  );

  always #500 clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  // printed as four-state values, so an unknown bit reads x or z
  task automatic sample(string phase);
    @(negedge clk);
    samples++;
    $display("sample %s cycle %0d inj %b done %b pd_rst %b", phase, cycle, inj, done, pd_rst);
  endtask

  // inputs unknown until reset, TEST_EN still unknown while it is held; PD_RST_IN is known
  // from the start, since outside test mode it passes straight to PD_RST
  initial begin
    #1200 rst_n = 1'b0;
    repeat (3) sample("reset");

    test_en = 1'b0;
    #200 rst_n = 1'b1;
    repeat (4) sample("low");

    #200 test_en = 1'b1;
    repeat (6) sample("high");

    $display("reset test end samples %0d", samples);
    $finish;
  end

endmodule
