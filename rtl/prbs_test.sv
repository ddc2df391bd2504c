// PRBS7 test mode: training frames sent and checked back to back, errors counted per bit.
module prbs_test #(
  parameter int Timeout = 64
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            enable_i,
  input  logic            clear_i,
  input  logic [7:0]      bit_done_i,
  input  logic [7:0]      bit_pass_i,
  input  logic [7:0][4:0] bit_errors_i,
  output logic            arm_o,
  output logic [7:0][15:0] errors_o,
  output logic [15:0]     frames_o
);

  logic       running_q;
  logic [7:0] timer_q;

  // a bit without a checked frame counts sixteen errors, a failed one at least one
  logic [7:0][15:0] counted;
  logic [7:0][16:0] sum;
  logic [7:0][15:0] next_errors;

  always_comb begin
    for (int b = 0; b < 8; b++) begin
      if (!bit_done_i[b])                              counted[b] = 16'd16;
      else if (!bit_pass_i[b] && bit_errors_i[b] == 0) counted[b] = 16'd1;
      else                                             counted[b] = 16'(bit_errors_i[b]);
      sum[b] = 17'(errors_o[b]) + 17'(counted[b]);
      next_errors[b] = sum[b] > 17'h0ffff ? 16'hffff : 16'(sum[b]);
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      running_q <= 1'b0;
      timer_q   <= '0;
      arm_o     <= 1'b0;
      errors_o  <= '0;
      frames_o  <= '0;
    end else begin
      arm_o   <= 1'b0;
      timer_q <= timer_q + 8'd1;
      if (clear_i) begin
        errors_o <= '0;
        frames_o <= '0;
      end
      if (!enable_i) begin
        running_q <= 1'b0;
      end else if (!running_q) begin
        running_q <= 1'b1;
        arm_o     <= 1'b1;
        timer_q   <= '0;
      end else if (timer_q != '0 && (&bit_done_i || timer_q == 8'(Timeout - 1))) begin
        errors_o <= next_errors;
        frames_o <= frames_o == 16'hffff ? frames_o : frames_o + 16'd1;
        arm_o    <= 1'b1;
        timer_q  <= '0;
      end
    end
  end

endmodule
