module aegcsa_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  output logic [3:0] inj,
  output logic       done
);

  localparam logic [4:0] PHASE_LAST = 5'd19;
  localparam logic [3:0] CODE_LAST  = 4'd15;

  typedef enum logic [1:0] {
    STATE_IDLE,
    STATE_HIGH,
    STATE_LOW,
    STATE_DONE
  } state_t;

  logic       test_en_meta;
  logic       test_en_sync;
  state_t     state;
  logic [4:0] phase;
  logic [3:0] code;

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
    end else if (!test_en_sync) begin
      state <= STATE_IDLE;
      phase <= '0;
      code  <= '0;
      inj   <= '0;
      done  <= 1'b0;
    end else begin
      case (state)
        STATE_IDLE: begin
          state <= STATE_HIGH;
          phase <= '0;
          code  <= 4'd1;
          inj   <= 4'd1;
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

        STATE_LOW: begin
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
      endcase
    end
  end

endmodule
