// Training sequencer: ZQ, gain bit, offset on a quiet line, strobe present, strobe centring,
// pattern pass on the DACs, strobe centring again, then a confirming frame that commits the word
// alignment. A maintenance request runs the bounded retrain on the controller's known burst,
// starting with a frame at the present codes that confirms or clears a strobe slip, then the
// training from the offset step on; the pattern pass moves each DAC code a bounded step.
// Every step has a cycle bound; a step that passes it ends training with train_err.
module train_seq #(
  parameter int ZqBound      = 512,
  parameter int SpeedBound   = 128,
  parameter int OffsetBound  = 640,
  parameter int PresentBound = 320,
  parameter int CentreBound  = 3072,
  parameter int PatternBound = 2560,
  parameter int ProbeBound   = 128,
  parameter int FifoStart    = 16,         // FIFO restart and first writes before the present check
  parameter int MaintPeriod  = 10_000_000, // clk100 cycles between requests for a known burst
  parameter int MaintBurst   = 10_240      // clk100 cycles of frames that a retrain may use
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       train_i,        // pulse
  input  logic       maint_i,        // pulse: the controller's known burst has begun
  // step controls and results
  output logic       zq_start_o,
  input  logic       zq_done_i,
  output logic       speed_start_o,
  input  logic       speed_done_i,
  output logic       offset_start_o,
  input  logic       offset_done_i,
  input  logic [8:0] offset_fail_i,
  output logic       fifo_clear_o,
  output logic       present_start_o,
  input  logic       present_done_i,
  input  logic       present_i,
  output logic       centre_start_o,
  input  logic       centre_done_i,
  input  logic       centre_fail_i,
  output logic       pattern_start_o,
  input  logic       pattern_done_i,
  input  logic [8:0] pattern_fail_i,
  output logic       probe_start_o,  // the sequencer's own probes
  input  logic       probe_done_i,
  input  logic [7:0] probe_pass_i,
  input  logic [7:0] bit_done_i,
  input  logic [7:0][3:0] found_i,
  input  logic [7:0][3:0] offset_i,
  output logic       commit_o,       // align the core's words at the frame just found
  output logic       ref_o,          // record the slip watch's reference
  input  logic       suspect_i,
  // state
  output logic [3:0] step_o,
  output couple_pkg::tx_mode_e tx_mode_o,
  output logic       busy_o,
  output logic       trained_o,
  output logic       watch_o,
  output logic       maint_o,        // the running steps are a retrain on the known burst
  output logic       burst_req_o,
  output logic       strobe_err_o,
  output logic       train_err_o,
  output logic       slip_o,         // pulse: a frame confirmed a two-bit shift
  output logic [15:0] step_err_o     // steps that ended in an error, by step number
);

  import couple_pkg::*;


  step_e       step_q;
  logic [13:0] timer_q;
  logic [13:0] bound;
  logic        timeout;
  logic [23:0] period_q;
  logic        maint_q;       // the running steps are a retrain on a known burst
  logic [13:0] burst_q;

  always_comb begin
    case (step_q)
      StepZq:                     bound = 14'(ZqBound - 1);
      StepSpeed:                  bound = 14'(SpeedBound - 1);
      StepOffset:                 bound = 14'(OffsetBound - 1);
      StepPresent:                bound = 14'(PresentBound - 1);
      StepCentre, StepRecentre:   bound = 14'(CentreBound - 1);
      StepPattern:                bound = 14'(PatternBound - 1);
      StepConfirm, StepSlipCheck: bound = 14'(ProbeBound - 1);
      default:                    bound = '1;
    endcase
  end

  assign timeout = timer_q == bound && step_q != StepIdle && step_q != StepDone;

  // a step's done may still be high from its last run until the start has reached it
  logic settled;
  assign settled = timer_q >= 14'd2;

  // a two-bit shift on every bit, either way; the 8:16 pairing may also move by one 8-bit word
  // when the slip carries rx_clk200 across a clk100 edge, so the shift counts modulo 8
  logic slip_seen;
  always_comb begin
    slip_seen = &bit_done_i;
    for (int b = 0; b < 8; b++) begin
      slip_seen = slip_seen && (3'(found_i[b] - offset_i[b]) == 3'd2
                                || 3'(found_i[b] - offset_i[b]) == 3'd6);
    end
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      step_q          <= StepIdle;
      timer_q         <= '0;
      period_q        <= '0;
      maint_q         <= 1'b0;
      burst_q         <= '0;
      zq_start_o      <= 1'b0;
      speed_start_o   <= 1'b0;
      offset_start_o  <= 1'b0;
      fifo_clear_o    <= 1'b0;
      present_start_o <= 1'b0;
      centre_start_o  <= 1'b0;
      pattern_start_o <= 1'b0;
      probe_start_o   <= 1'b0;
      commit_o        <= 1'b0;
      ref_o           <= 1'b0;
      tx_mode_o       <= TxQuiet;
      busy_o          <= 1'b0;
      trained_o       <= 1'b0;
      burst_req_o     <= 1'b0;
      strobe_err_o    <= 1'b0;
      train_err_o     <= 1'b0;
      slip_o          <= 1'b0;
      step_err_o      <= '0;
    end else begin
      zq_start_o      <= 1'b0;
      speed_start_o   <= 1'b0;
      offset_start_o  <= 1'b0;
      fifo_clear_o    <= 1'b0;
      present_start_o <= 1'b0;
      centre_start_o  <= 1'b0;
      pattern_start_o <= 1'b0;
      probe_start_o   <= 1'b0;
      commit_o        <= 1'b0;
      ref_o           <= 1'b0;
      slip_o          <= 1'b0;
      timer_q         <= timer_q + 14'd1;

      // known bursts are asked for every MaintPeriod cycles, or early on a slip suspicion
      if (trained_o && step_q == StepDone) begin
        period_q <= period_q + 24'd1;
        if (period_q == 24'(MaintPeriod - 1) || suspect_i) burst_req_o <= 1'b1;
      end

      burst_q <= maint_q ? burst_q + 14'd1 : '0;

      // a retrain that outlasts the burst ends with the burst, in bit 15 of step_err
      if (maint_q && burst_q == 14'(MaintBurst - 1)) begin
        step_err_o[15] <= 1'b1;
        train_err_o <= 1'b1;
        trained_o   <= 1'b0;
        busy_o      <= 1'b0;
        maint_q     <= 1'b0;
        tx_mode_o   <= TxQuiet;
        step_q      <= StepDone;
      end else if (timeout) begin
        step_err_o[step_q] <= 1'b1;
        train_err_o <= 1'b1;
        trained_o   <= 1'b0;
        busy_o      <= 1'b0;
        maint_q     <= 1'b0;
        tx_mode_o   <= TxQuiet;
        step_q      <= StepDone;
      end else begin
        case (step_q)
          StepIdle, StepDone: begin
            if (train_i) begin
              busy_o       <= 1'b1;
              maint_q      <= 1'b0;
              trained_o    <= 1'b0;
              strobe_err_o <= 1'b0;
              train_err_o  <= 1'b0;
              step_err_o   <= '0;
              tx_mode_o    <= TxQuiet;
              zq_start_o   <= 1'b1;
              timer_q      <= '0;
              step_q       <= StepZq;
            end else if (maint_i && trained_o) begin
              busy_o        <= 1'b1;
              maint_q       <= 1'b1;
              burst_req_o   <= 1'b0;
              period_q      <= '0;
              tx_mode_o     <= TxFrames;
              probe_start_o <= 1'b1;
              timer_q       <= '0;
              step_q        <= StepSlipCheck;
            end else begin
              busy_o  <= 1'b0;
              maint_q <= 1'b0;
            end
          end

          StepZq: if (settled && zq_done_i) begin
            speed_start_o <= 1'b1;
            timer_q       <= '0;
            step_q        <= StepSpeed;
          end

          StepSpeed: if (settled && speed_done_i) begin
            offset_start_o <= 1'b1;
            timer_q        <= '0;
            step_q         <= StepOffset;
          end

          // quiet line, no strobe
          StepOffset: if (settled && offset_done_i) begin
            if (|offset_fail_i) begin
              step_err_o[StepOffset] <= 1'b1;
              train_err_o        <= 1'b1;
            end
            tx_mode_o    <= TxStrobe;
            fifo_clear_o <= 1'b1;
            timer_q      <= '0;
            step_q       <= StepPresent;
          end

          // the strobe alone, FIFO restarted
          StepPresent: begin
            if (timer_q == 14'(FifoStart)) present_start_o <= 1'b1;
            if (present_done_i && timer_q > 14'(FifoStart + 2)) begin
              if (present_i) begin
                tx_mode_o      <= TxFrames;
                centre_start_o <= 1'b1;
                timer_q        <= '0;
                step_q         <= StepCentre;
              end else begin
                strobe_err_o     <= 1'b1;
                step_err_o[StepPresent] <= 1'b1;
                tx_mode_o        <= TxQuiet;
                busy_o           <= 1'b0;
                step_q           <= StepDone;
              end
            end
          end

          StepCentre, StepRecentre: if (settled && centre_done_i) begin
            if (centre_fail_i) begin
              step_err_o[step_q] <= 1'b1;
              train_err_o <= 1'b1;
              trained_o   <= 1'b0;
              tx_mode_o   <= TxQuiet;
              busy_o      <= 1'b0;
              step_q      <= StepDone;
            end else if (step_q == StepCentre) begin
              pattern_start_o <= 1'b1;
              timer_q         <= '0;
              step_q          <= StepPattern;
            end else begin
              probe_start_o <= 1'b1;
              timer_q       <= '0;
              step_q        <= StepConfirm;
            end
          end

          StepPattern: if (settled && pattern_done_i) begin
            if (|pattern_fail_i) begin
              step_err_o[StepPattern] <= 1'b1;
              train_err_o         <= 1'b1;
            end
            centre_start_o <= 1'b1;
            timer_q        <= '0;
            step_q         <= StepRecentre;
          end

          // a frame at the final codes: every bit must pass; its offsets are committed
          StepConfirm: if (probe_done_i) begin
            commit_o  <= 1'b1;
            ref_o     <= 1'b1;
            busy_o    <= 1'b0;
            tx_mode_o <= TxData;
            step_q    <= StepDone;
            if (&probe_pass_i) begin
              trained_o <= 1'b1;
            end else begin
              step_err_o[StepConfirm] <= 1'b1;
              train_err_o   <= 1'b1;
            end
          end

          // a frame at the present codes, before any code moves; then the quiet line, since the
          // windows move with temperature
          StepSlipCheck: if (probe_done_i) begin
            slip_o         <= slip_seen;
            commit_o       <= 1'b1;
            ref_o          <= 1'b1;
            tx_mode_o      <= TxQuiet;
            offset_start_o <= 1'b1;
            timer_q        <= '0;
            step_q         <= StepOffset;
          end

          default: step_q <= StepIdle;
        endcase
      end
    end
  end

  assign step_o  = step_q;
  assign watch_o = trained_o && step_q == StepDone;
  assign maint_o = maint_q;

endmodule
