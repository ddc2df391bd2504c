// One probe of the training frames: after a code change wait for the settling, record the strobe
// divider's reference phase, arm every bit's frame check and collect the results. A bit whose
// frame does not end within Timeout cycles fails.
module probe_ctl #(
  parameter int Settle  = 16,
  parameter int Timeout = 64    // a whole frame, the FIFO and the pipeline, twice
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic [7:0] bit_done_i,
  input  logic [7:0] bit_pass_i,
  output logic       settled_o,   // pulse: codes have settled
  output logic       arm_o,       // pulse to every bit's frame check
  output logic       done_o,      // pulse
  output logic [7:0] pass_o
);

  typedef enum logic [1:0] {Idle, Wait, Frame} state_e;

  state_e     state_q;
  logic [7:0] timer_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      timer_q   <= '0;
      settled_o <= 1'b0;
      arm_o     <= 1'b0;
      done_o    <= 1'b0;
      pass_o    <= '0;
    end else begin
      settled_o <= 1'b0;
      arm_o     <= 1'b0;
      done_o    <= 1'b0;
      timer_q   <= timer_q + 8'd1;
      case (state_q)
        Idle: begin
          if (start_i) begin
            timer_q <= '0;
            state_q <= Wait;
          end
        end
        Wait: begin
          if (timer_q == 8'(Settle - 1)) begin
            settled_o <= 1'b1;
            arm_o     <= 1'b1;
            timer_q   <= '0;
            state_q   <= Frame;
          end
        end
        Frame: begin
          // the checks answer from the cycle after the arm
          if (timer_q != '0 && (&bit_done_i || timer_q == 8'(Timeout - 1))) begin
            pass_o  <= bit_pass_i & bit_done_i;
            done_o  <= 1'b1;
            state_q <= Idle;
          end
        end
        default: state_q <= Idle;
      endcase
    end
  end

endmodule
