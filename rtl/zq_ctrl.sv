// ZQ calibration state machine.
//
// On a start pulse it trims the pull-up (termination) code against the off-chip resistor, then
// the pull-down (driver) code against two pull-up copies at the code just found; both replicas
// sit at 2/3 vdd when trimmed. Each code is a 6-step binary search, run twice: first with the
// comparator's inputs straight (cmp_swap = 0), then crossed (cmp_swap = 1); the kept code is the
// rounded mean of the two, which cancels the comparator's own offset.
//
//   cmp       zq_cmp's decision: 1 when the replica node selected by phase_pd is above 2/3 vdd,
//             in both swap settings (the comparator uncrosses its own output). It is taken
//             STEP_CYCLES-1 cycles after the code changes, through one flop.
//   phase_pd  0: pull-up units against the resistor (node zq); 1: pull-down unit against the
//             pull-up copies (node mid).
//   pu_code, pd_code
//             binary, larger = more legs on = lower resistance. While busy they carry the code
//             under trial in the running phase; otherwise the last good codes (32 after reset).
//   zq_err    set when a search of the last calibration ended at code 0 or 63: no code meets
//             the resistor, and the last good code is kept (after a pull-up failure the pull-down
//             is still trimmed, against copies at the kept code). Cleared when a calibration starts.
//   done      one-cycle pulse, 4 * 6 * STEP_CYCLES cycles after the edge that takes start (two
//             phases, two searches each, six steps a search); start is ignored while busy.
//
// A pull-up code trial: more legs raise zq, so cmp = 1 means too strong and the bit is cleared.
// A pull-down code trial: more legs lower mid, so cmp = 1 means too weak and the bit is kept.

module zq_ctrl #(
  parameter int STEP_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp,
  output logic       cmp_swap,
  output logic       phase_pd,
  output logic [5:0] pu_code,
  output logic [5:0] pd_code,
  output logic       busy,
  output logic       done,
  output logic       zq_err
);

  localparam int Bits = 6;
  localparam logic [5:0] ResetCode = 6'd32;
  localparam logic [5:0] FirstTrial = 6'd32;
  localparam logic [5:0] TopCode = 6'd63;
  localparam int CountWidth = $clog2(STEP_CYCLES);

  // a step must leave the comparator a decision after the code settles, and the flop
  if (STEP_CYCLES < 3) begin : gen_step_too_short
    $error("zq_ctrl: STEP_CYCLES must be at least 3");
  end

  // ------------------------------------------------------------------------------------------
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
  always_ff @(posedge clk) begin
    if (!rst_n) begin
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
      cmp_q     <= cmp;
    end
  end

  // ------------------------------------------------------------------------------------------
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
      if (start) begin
        busy_d    = 1'b1;
        phase_d   = 1'b0;
        swap_d    = 1'b0;
        bit_d     = 3'(Bits - 1);
        count_d   = '0;
        trial_d   = FirstTrial;
        end_hit_d = 1'b0;
        err_d     = 1'b0;
      end
    end else if (count_q != CountWidth'(STEP_CYCLES - 1)) begin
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

  // ------------------------------------------------------------------------------------------
  // outputs

  assign busy     = busy_q;
  assign done     = done_q;
  assign zq_err   = err_q;
  assign cmp_swap = swap_q;
  assign phase_pd = phase_q;
  assign pu_code  = (busy_q && !phase_q) ? trial_q : pu_good_q;
  assign pd_code  = (busy_q && phase_q) ? trial_q : pd_good_q;

endmodule
