// Pattern pass on the receivers' DACs with training frames. A code outside a receiver's quiet-line
// window fires its latch on a quiet line, so the search never leaves that window: the codes offset
// training found forced at either end count as failing and are never probed. For the eight data
// receivers at once, binary searches find the code above and below the present one where the bit
// starts to fail (positive, then negative pulses lost, or the window's end) and keep the middle. The
// strobe receiver's DAC follows with every bit's result, which centres its falling-edge samples.
// In a retrain on the known burst (bound_i) each code moves at most MaxStep codes from the code it
// had before the burst; a code that this leaves outside the new window fails and takes the window's
// middle.
module pattern_pass #(
  parameter int MaxStep = 2   // codes a retrain may move; 100 ms of thermal drift is well under one
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            start_i,
  input  logic            bound_i,     // retrain in use: limit each move to MaxStep
  input  logic [8:0][6:0] dac_i,       // codes to start from, taken at start_i
  input  logic [8:0][6:0] forced_lo_i, // highest code forced low on a quiet line, taken at start_i
  input  logic [8:0][6:0] forced_hi_i, // lowest code forced high
  output logic            probe_o,
  input  logic            probe_done_i,
  input  logic [7:0]      probe_pass_i,
  output logic [8:0][6:0] dac_o,
  output logic            done_o,
  output logic [8:0]      fail_o       // receiver failing at its starting code, or stepped out of its window
);

  typedef enum logic [2:0] {Idle, Check, Up, Down, Finish} state_e;

  state_e          state_q;
  logic            strobe_q;     // 0: the data receivers, 1: the strobe's
  logic            waiting_q;
  logic            bound_q;
  logic [2:0]      step_q;
  logic [8:0][6:0] start_q, prev_q, lo_q, hi_q, top_q, floor_q, ceil_q;
  logic [8:0]      lanes, pass, open;

  assign lanes = strobe_q ? 9'h100 : 9'h0ff;
  assign pass  = {&probe_pass_i, probe_pass_i};

  // brackets still wider than one code
  always_comb begin
    for (int r = 0; r < 9; r++) open[r] = lanes[r] && 8'(hi_q[r]) > 8'(lo_q[r]) + 8'd1;
  end

  // the middle of the passing codes, stepped at most MaxStep from the code before a retrain
  logic [8:0][6:0] middle, stepped;
  logic [8:0]      outside;

  always_comb begin
    for (int r = 0; r < 9; r++) begin
      middle[r] = 7'((8'(lo_q[r]) + 8'(top_q[r])) >> 1);
      if (!bound_q)                                        stepped[r] = middle[r];
      else if (8'(middle[r]) > 8'(prev_q[r]) + 8'(MaxStep)) stepped[r] = 7'(8'(prev_q[r]) + 8'(MaxStep));
      else if (8'(middle[r]) + 8'(MaxStep) < 8'(prev_q[r])) stepped[r] = 7'(8'(prev_q[r]) - 8'(MaxStep));
      else                                                 stepped[r] = middle[r];
      outside[r] = stepped[r] <= floor_q[r] || stepped[r] >= ceil_q[r];
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      strobe_q  <= 1'b0;
      waiting_q <= 1'b0;
      bound_q   <= 1'b0;
      step_q    <= '0;
      start_q   <= '0;
      prev_q    <= '0;
      lo_q      <= '0;
      hi_q      <= '0;
      top_q     <= '0;
      floor_q   <= '0;
      ceil_q    <= '0;
      probe_o   <= 1'b0;
      dac_o     <= {9{7'd64}};
      done_o    <= 1'b0;
      fail_o    <= '0;
    end else begin
      probe_o <= 1'b0;
      case (state_q)
        Idle: begin
          if (start_i) begin
            done_o    <= 1'b0;
            fail_o    <= '0;
            strobe_q  <= 1'b0;
            bound_q   <= bound_i;
            start_q   <= dac_i;
            prev_q    <= dac_o;
            floor_q   <= forced_lo_i;
            ceil_q    <= forced_hi_i;
            dac_o     <= dac_i;
            probe_o   <= 1'b1;
            waiting_q <= 1'b1;
            state_q   <= Check;
          end
        end

        // every receiver must pass where it starts
        Check: begin
          if (probe_done_i) begin
            fail_o  <= ~pass;
            lo_q    <= start_q;
            hi_q    <= ceil_q;
            step_q  <= '0;
            waiting_q <= 1'b0;
            state_q <= Up;
          end
        end

        // lo passes, hi fails
        Up: begin
          if (waiting_q) begin
            if (probe_done_i) begin
              waiting_q <= 1'b0;
              step_q    <= step_q + 3'd1;
              for (int r = 0; r < 9; r++) begin
                if (lanes[r]) begin
                  if (pass[r]) lo_q[r] <= dac_o[r];
                  else         hi_q[r] <= dac_o[r];
                end
              end
            end
          end else if (step_q != 3'd7 && |open) begin
            for (int r = 0; r < 9; r++) begin
              if (lanes[r]) dac_o[r] <= 7'((8'(lo_q[r]) + 8'(hi_q[r])) >> 1);
            end
            probe_o   <= 1'b1;
            waiting_q <= 1'b1;
          end else begin
            for (int r = 0; r < 9; r++) begin
              if (lanes[r]) begin
                top_q[r] <= hi_q[r];
                lo_q[r]  <= floor_q[r];
                hi_q[r]  <= start_q[r];
              end
            end
            step_q  <= '0;
            state_q <= Down;
          end
        end

        // lo fails, hi passes
        Down: begin
          if (waiting_q) begin
            if (probe_done_i) begin
              waiting_q <= 1'b0;
              step_q    <= step_q + 3'd1;
              for (int r = 0; r < 9; r++) begin
                if (lanes[r]) begin
                  if (pass[r]) hi_q[r] <= dac_o[r];
                  else         lo_q[r] <= dac_o[r];
                end
              end
            end
          end else if (step_q != 3'd7 && |open) begin
            for (int r = 0; r < 9; r++) begin
              if (lanes[r]) dac_o[r] <= 7'((8'(lo_q[r]) + 8'(hi_q[r])) >> 1);
            end
            probe_o   <= 1'b1;
            waiting_q <= 1'b1;
          end else begin
            for (int r = 0; r < 9; r++) begin
              if (lanes[r]) begin
                if (fail_o[r] || outside[r]) dac_o[r] <= start_q[r];
                else                         dac_o[r] <= stepped[r];
                fail_o[r] <= fail_o[r] || outside[r];
              end
            end
            state_q <= Finish;
          end
        end

        // then the strobe's receiver, with the data receivers at their new codes
        Finish: begin
          if (!strobe_q) begin
            strobe_q <= 1'b1;
            lo_q     <= start_q;
            hi_q     <= ceil_q;
            step_q   <= '0;
            state_q  <= Up;
          end else begin
            done_o  <= 1'b1;
            state_q <= Idle;
          end
        end

        default: state_q <= Idle;
      endcase
    end
  end

endmodule
