// Strobe watch in clk100. The present check counts how far the FIFO's synchronised Gray write
// pointer moves: rx_clk200 is exactly twice clk100, so sampling the clock itself would alias to zero.
// The slip watch compares the synchronised rx_clk200 Gray count with clk100's own count; a step
// that persists only raises a suspicion, which a known frame confirms or clears.
module strobe_mon #(
  parameter int MinAdvance = 64,
  parameter int Window     = 256,
  parameter int Persist    = 4
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic [2:0] wptr_i,       // FIFO write pointer, binary
  input  logic [1:0] div_i,        // rx_clk200 cycle count, binary
  input  logic       check_i,      // pulse: start the present check
  output logic       check_done_o,
  output logic       present_o,
  input  logic       ref_i,        // pulse: record the reference phase
  input  logic       watch_i,
  output logic       suspect_o     // cleared by ref_i
);

  // present check
  logic [2:0] wptr_q;
  logic [8:0] cycles_q;
  logic [6:0] advance_q;
  logic [2:0] step;
  logic       checking_q;

  assign step = wptr_i - wptr_q;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      wptr_q       <= '0;
      cycles_q     <= '0;
      advance_q    <= '0;
      checking_q   <= 1'b0;
      check_done_o <= 1'b0;
      present_o    <= 1'b0;
    end else begin
      wptr_q <= wptr_i;
      if (check_i) begin
        cycles_q     <= '0;
        advance_q    <= '0;
        checking_q   <= 1'b1;
        check_done_o <= 1'b0;
        present_o    <= 1'b0;
      end else if (checking_q) begin
        cycles_q  <= cycles_q + 9'd1;
        advance_q <= advance_q >= 7'(MinAdvance) ? advance_q : advance_q + 7'(step);
        if (advance_q >= 7'(MinAdvance)) begin
          checking_q   <= 1'b0;
          check_done_o <= 1'b1;
          present_o    <= 1'b1;
        end else if (cycles_q == 9'(Window - 1)) begin
          checking_q   <= 1'b0;
          check_done_o <= 1'b1;
        end
      end
    end
  end

  // slip watch
  logic       odd_q;
  logic [1:0] phase, ref_q;
  logic [2:0] persist_q;

  assign phase = div_i - {odd_q, 1'b0};

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      odd_q     <= 1'b0;
      ref_q     <= '0;
      persist_q <= '0;
      suspect_o <= 1'b0;
    end else begin
      odd_q <= ~odd_q;
      if (ref_i) begin
        ref_q     <= phase;
        persist_q <= '0;
        suspect_o <= 1'b0;
      end else if (watch_i && phase != ref_q) begin
        persist_q <= persist_q == 3'(Persist) ? persist_q : persist_q + 3'd1;
        if (persist_q == 3'(Persist - 1)) suspect_o <= 1'b1;
      end else begin
        persist_q <= '0;
      end
    end
  end

endmodule
