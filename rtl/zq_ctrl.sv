// ZQ calibration: the pull-up code against the off-chip resistor, then the pull-down code against two
// pull-up copies at that code, both at 2/3 vdd. Each code is a binary search run twice, with the
// comparator's inputs straight and crossed, and the rounded mean is kept, which cancels the
// comparator's own offset. A search that ends at code 0 or 63 sets zq_err_o and keeps the last good code.

module zq_ctrl #(
  parameter int StepCycles = 8   // cycles a trial: the code settles, the comparator decides, one flop
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,      // ignored while busy
  input  logic       cmp_i,        // 1: the selected replica node is above 2/3 vdd, in either swap
  output logic       cmp_swap_o,
  output logic       phase_pd_o,   // 0: pull-up against the resistor, 1: pull-down against the copies
  output logic [5:0] pu_code_o,    // the trial code while searching, else the last good one
  output logic [5:0] pd_code_o,
  output logic       busy_o,
  output logic       done_o,       // one cycle, 4 * 6 * StepCycles cycles after start
  output logic       zq_err_o
);

  localparam int Bits = 6;
  localparam logic [5:0] ResetCode = 6'd32;
  localparam logic [5:0] FirstTrial = 6'd32;
  localparam logic [5:0] TopCode = 6'd63;
  localparam int CountWidth = $clog2(StepCycles);

  // a step must leave the comparator a decision after the code settles, and the flop
  if (StepCycles < 3) begin : gen_step_too_short
    $error("zq_ctrl: StepCycles must be at least 3");
  end

  // registers

  logic                  busy_d, busy_q;
  logic                  done_d, done_q;
  logic                  phase_d, phase_q;
  logic                  swap_d, swap_q;
  logic [2:0]            bit_d, bit_q;
  logic [CountWidth-1:0] count_d, count_q;
  logic [5:0]            trial_d, trial_q;
  logic [5:0]            first_d, first_q;
  logic                  end_hit_d, end_hit_q;
  logic [5:0]            pu_good_d, pu_good_q;
  logic [5:0]            pd_good_d, pd_good_q;
  logic                  err_d, err_q;
  logic                  cmp_q;

  // synchronous reset, as every clk100 flop of the top
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      busy_q    <= 1'b0;
      done_q    <= 1'b0;
      phase_q   <= 1'b0;
      swap_q    <= 1'b0;
      bit_q     <= 3'd0;
      count_q   <= '0;
      trial_q   <= ResetCode;
      first_q   <= ResetCode;
      end_hit_q <= 1'b0;
      pu_good_q <= ResetCode;
      pd_good_q <= ResetCode;
      err_q     <= 1'b0;
      cmp_q     <= 1'b0;
    end else begin
      busy_q    <= busy_d;
      done_q    <= done_d;
      phase_q   <= phase_d;
      swap_q    <= swap_d;
      bit_q     <= bit_d;
      count_q   <= count_d;
      trial_q   <= trial_d;
      first_q   <= first_d;
      end_hit_q <= end_hit_d;
      pu_good_q <= pu_good_d;
      pd_good_q <= pd_good_d;
      err_q     <= err_d;
      cmp_q     <= cmp_i;
    end
  end

  // search

  logic       keep;
  logic [5:0] result;
  logic [5:0] mean;
  logic       at_end;

  // the bit under trial stays when the node says the code is still on the weak side
  assign keep   = (cmp_q == phase_q);
  assign result = keep ? trial_q : (trial_q & ~(6'd1 << bit_q));
  // (first + result + 1) / 2 without a carry bit
  assign mean   = (first_q >> 1) + (result >> 1) + {5'd0, first_q[0] | result[0]};
  assign at_end = (result == 6'd0) || (result == TopCode);

  always_comb begin
    busy_d    = busy_q;
    done_d    = 1'b0;
    phase_d   = phase_q;
    swap_d    = swap_q;
    bit_d     = bit_q;
    count_d   = count_q;
    trial_d   = trial_q;
    first_d   = first_q;
    end_hit_d = end_hit_q;
    pu_good_d = pu_good_q;
    pd_good_d = pd_good_q;
    err_d     = err_q;

    if (!busy_q) begin
      if (start_i) begin
        busy_d    = 1'b1;
        phase_d   = 1'b0;
        swap_d    = 1'b0;
        bit_d     = 3'(Bits - 1);
        count_d   = '0;
        trial_d   = FirstTrial;
        end_hit_d = 1'b0;
        err_d     = 1'b0;
      end
    end else if (count_q != CountWidth'(StepCycles - 1)) begin
      count_d = count_q + 1'b1;
    end else begin
      count_d = '0;
      if (bit_q != 3'd0) begin
        // next bit of this search
        bit_d   = bit_q - 3'd1;
        trial_d = result | (6'd1 << (bit_q - 3'd1));
      end else if (!swap_q) begin
        // first search done: again with the inputs crossed
        first_d   = result;
        end_hit_d = at_end;
        swap_d    = 1'b1;
        bit_d     = 3'(Bits - 1);
        trial_d   = FirstTrial;
      end else begin
        // both searches done: keep the mean, or the last good code
        if (end_hit_q || at_end) begin
          err_d = 1'b1;
        end else if (!phase_q) begin
          pu_good_d = mean;
        end else begin
          pd_good_d = mean;
        end
        end_hit_d = 1'b0;
        swap_d    = 1'b0;
        bit_d     = 3'(Bits - 1);
        trial_d   = FirstTrial;
        if (!phase_q) begin
          phase_d = 1'b1;
        end else begin
          phase_d = 1'b0;
          busy_d  = 1'b0;
          done_d  = 1'b1;
        end
      end
    end
  end

  // outputs

  assign busy_o     = busy_q;
  assign done_o     = done_q;
  assign zq_err_o   = err_q;
  assign cmp_swap_o = swap_q;
  assign phase_pd_o = phase_q;
  assign pu_code_o  = (busy_q && !phase_q) ? trial_q : pu_good_q;
  assign pd_code_o  = (busy_q && phase_q) ? trial_q : pd_good_q;

endmodule
