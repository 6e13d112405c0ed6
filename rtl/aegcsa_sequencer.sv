module aegcsa_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       pd_rst_in,
  output logic [3:0] inj,
  output logic       done,
  output logic       pd_rst
);

  localparam logic [4:0] PHASE_LAST = 5'd19;
  localparam logic [3:0] CODE_LAST  = 4'd15;
  localparam logic [4:0] RESET_FIRST = 5'd10;
  localparam logic [4:0] RESET_LAST  = 5'd17;

  typedef enum logic [2:0] {
    STATE_IDLE,
    STATE_ARM,
    STATE_HIGH,
    STATE_LOW,
    STATE_DONE
  } state_t;

  logic       test_en_meta;
  logic       test_en_sync;
  state_t     state;
  logic [4:0] phase;
  logic [3:0] code;
  logic       pd_rst_q;

  // test_en synchroniser, both edges
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_en_meta <= 1'b0;
      test_en_sync <= 1'b0;
    end else begin
      test_en_meta <= test_en;
      test_en_sync <= test_en_meta;
    end
  end

  // sequence
  // idle is entered only with test_en_sync low, so a start needs a low then a high.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= STATE_IDLE;
      phase <= '0;
      code  <= '0;
      inj   <= '0;
      done  <= 1'b0;
      pd_rst_q <= 1'b1;
    end else if (!test_en_sync) begin
      state <= STATE_IDLE;
      phase <= '0;
      code  <= '0;
      inj   <= '0;
      done  <= 1'b0;
      pd_rst_q <= 1'b1;
    end else begin
      case (state)
        // the detector stays reset for the first two cycles of test mode, long enough to recover
        // from a full-scale hold, and is armed one cycle before code 1
        STATE_IDLE: begin
          state <= STATE_ARM;
          phase <= '0;
        end

        STATE_ARM: begin
          if (phase == '0) begin
            phase <= 5'd1;
            pd_rst_q <= 1'b0;
          end else begin
            state <= STATE_HIGH;
            phase <= '0;
            code  <= 4'd1;
            inj   <= 4'd1;
          end
        end

        STATE_HIGH: begin
          if (phase == PHASE_LAST) begin
            state <= STATE_LOW;
            phase <= '0;
            inj   <= '0;
          end else begin
            phase <= phase + 5'd1;
          end
        end

        // reset in cycles 31 to 38 of each code, armed again one cycle before the next rising inj
        STATE_LOW: begin
          pd_rst_q <= phase >= RESET_FIRST && phase <= RESET_LAST;
          if (phase != PHASE_LAST) begin
            phase <= phase + 5'd1;
          end else if (code == CODE_LAST) begin
            state <= STATE_DONE;
            phase <= '0;
            done  <= 1'b1;
          end else begin
            state <= STATE_HIGH;
            phase <= '0;
            code  <= code + 4'd1;
            inj   <= code + 4'd1;
          end
        end

        STATE_DONE: begin
        end

        default: begin
          state <= STATE_IDLE;
        end
      endcase
    end
  end

  // outside test mode the detector's reset passes straight through, so it works with no clock
  assign pd_rst = test_en_sync ? pd_rst_q : pd_rst_in;

endmodule
