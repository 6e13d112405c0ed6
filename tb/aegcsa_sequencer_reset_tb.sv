module aegcsa_sequencer_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       test_en = 1'bx;
  logic [3:0] inj;
  logic       done;
  int         cycle = -1;
  int         samples = 0;

  aegcsa_sequencer sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .test_en (test_en),
    .inj     (inj),
    .done    (done)
  );

  always #500 clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  // printed as four-state values, so an unknown bit reads x or z
  task automatic sample(string phase);
    @(negedge clk);
    samples++;
    $display("sample %s cycle %0d inj %b done %b", phase, cycle, inj, done);
  endtask

  // inputs unknown until reset, TEST_EN still unknown while it is held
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
