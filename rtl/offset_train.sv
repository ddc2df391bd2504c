// Offset training on a quiet line with no strobe, all nine receivers at once. From each end of the
// DAC a binary search finds the last code that still forces the held state, after first forcing
// the opposite state from the other end; the trained code is the middle of the unforced codes.
// The two last forced codes bound the quiet-line window that the pattern pass keeps to.
module offset_train #(
  parameter int Settle = 16   // 5 tau of the receiver's input coupling, in clk100 cycles
) (
  input  logic           clk_i,
  input  logic           rst_ni,
  input  logic           start_i,
  input  logic [8:0]     q_i,      // held states, synchronised
  output logic [8:0][6:0] dac_o,
  output logic [8:0][6:0] forced_lo_o,  // highest code forced to code 0's state, valid from done_o
  output logic [8:0][6:0] forced_hi_o,  // lowest code forced to code 127's state
  output logic           done_o,
  output logic [8:0]     fail_o
);

  // a read waits for the settling and the synchroniser
  localparam int Wait = Settle + 3;

  typedef enum logic [2:0] {Idle, EndLow, EndHigh, EndAgain, Pre, Probe, Finish} state_e;

  state_e          state_q;
  logic [7:0]      timer_q;
  logic            side_q;       // 0: search up from code 0, 1: down from code 127
  logic [2:0]      step_q;
  logic [8:0]      low_q, high_q, again_q;   // held states at code 0, 127, then 0 again
  logic [8:0][6:0] lo_q, hi_q, edge_q;
  logic            waited;

  assign waited = timer_q == 8'(Wait - 1);

  assign forced_lo_o = edge_q;
  assign forced_hi_o = hi_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q <= Idle;
      timer_q <= '0;
      side_q  <= 1'b0;
      step_q  <= '0;
      low_q   <= '0;
      high_q  <= '0;
      again_q <= '0;
      lo_q    <= '0;
      hi_q    <= '0;
      edge_q  <= '0;
      dac_o   <= {9{7'd64}};
      done_o  <= 1'b0;
      fail_o  <= '0;
    end else begin
      timer_q <= waited ? '0 : timer_q + 8'd1;
      case (state_q)
        Idle: begin
          if (start_i) begin
            done_o  <= 1'b0;
            fail_o  <= '0;
            timer_q <= '0;
            dac_o   <= '0;
            state_q <= EndLow;
          end
        end

        // both ends must force opposite states
        EndLow: if (waited) begin
          low_q   <= q_i;
          dac_o   <= {9{7'd127}};
          state_q <= EndHigh;
        end
        EndHigh: if (waited) begin
          high_q  <= q_i;
          dac_o   <= '0;
          state_q <= EndAgain;
        end
        EndAgain: if (waited) begin
          again_q <= q_i;
          side_q  <= 1'b0;
          step_q  <= '0;
          lo_q    <= '0;
          hi_q    <= {9{7'd127}};
          dac_o   <= {9{7'd127}};
          state_q <= Pre;
        end

        // force the other end's state, then probe the middle
        Pre: if (waited) begin
          for (int r = 0; r < 9; r++) dac_o[r] <= 7'((8'(lo_q[r]) + 8'(hi_q[r])) >> 1);
          state_q <= Probe;
        end
        Probe: if (waited) begin
          for (int r = 0; r < 9; r++) begin
            if (!side_q) begin
              // still forced to code 0's state
              if (q_i[r] == low_q[r]) lo_q[r] <= dac_o[r];
              else                    hi_q[r] <= dac_o[r];
            end else begin
              if (q_i[r] == high_q[r]) hi_q[r] <= dac_o[r];
              else                     lo_q[r] <= dac_o[r];
            end
          end
          step_q  <= step_q + 3'd1;
          state_q <= Pre;
          if (step_q == 3'd6) begin
            step_q <= '0;
            if (!side_q) begin
              side_q <= 1'b1;
              for (int r = 0; r < 9; r++) begin
                edge_q[r] <= q_i[r] == low_q[r] ? dac_o[r] : lo_q[r];
                lo_q[r]   <= '0;
                hi_q[r]   <= 7'd127;
              end
              dac_o <= '0;
            end else begin
              state_q <= Finish;
            end
          end else begin
            dac_o <= side_q ? '0 : {9{7'd127}};
          end
        end

        Finish: begin
          for (int r = 0; r < 9; r++) begin
            dac_o[r]  <= 7'((8'(edge_q[r]) + 8'(hi_q[r])) >> 1);
            fail_o[r] <= low_q[r] == high_q[r] || again_q[r] == high_q[r]
                         || 8'(hi_q[r]) <= 8'(edge_q[r]) + 8'd1;
          end
          done_o  <= 1'b1;
          state_q <= Idle;
        end

        default: state_q <= Idle;
      endcase
    end
  end

endmodule
