// APB register block in clk100: reads every code, count and flag, and forces any code.
module apb_regs #(
  parameter logic [11:0] SpdThreshold = 12'd256
) (
  input  logic            clk_i,
  input  logic            rst_ni,
  input  logic            psel_i,
  input  logic            penable_i,
  input  logic            pwrite_i,
  input  logic [7:0]      paddr_i,
  // registers are narrower than the bus
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]     pwdata_i,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]     prdata_o,
  output logic            pready_o,
  output logic            pslverr_o,
  // controls
  output logic            train_o,
  output logic            maint_o,
  output logic            test_o,
  output logic            test_clear_o,
  output logic [11:0]     threshold_o,
  output logic            force_zq_o,
  output logic [5:0]      force_pu_o,
  output logic [5:0]      force_pd_o,
  output logic            force_dly_o,
  output logic [5:0]      force_dly_code_o,
  output logic            force_cal_o,
  output logic            force_cal_value_o,
  output logic [8:0]      force_dac_o,
  output logic [8:0][6:0] force_dac_code_o,
  // codes as driven, and status
  input  logic [5:0]      term_pu_i,
  input  logic [5:0]      drv_pd_i,
  input  logic [5:0]      dly_i,
  input  logic            cal_i,
  input  logic [8:0][6:0] dac_i,
  input  logic [11:0]     speed_count_i,
  input  logic [7:0][3:0] offset_i,
  input  logic [7:0][15:0] test_errors_i,
  input  logic [15:0]     test_frames_i,
  input  logic            busy_i,
  input  logic            trained_i,
  input  logic            zq_err_i,
  input  logic            strobe_err_i,
  input  logic            train_err_i,
  input  logic            slip_i,        // pulse: a confirmed slip
  input  logic            suspect_i,
  input  logic            burst_req_i,
  input  logic [3:0]      step_i,
  input  logic [15:0]     step_err_i,
  output logic            strobe_slip_o
);

  localparam logic [7:0] AddrCtrl     = 8'h00;
  localparam logic [7:0] AddrStatus   = 8'h04;
  localparam logic [7:0] AddrStepErr  = 8'h08;
  localparam logic [7:0] AddrZq       = 8'h0c;
  localparam logic [7:0] AddrDelay    = 8'h10;
  localparam logic [7:0] AddrSpeed    = 8'h14;
  localparam logic [7:0] AddrSpeedThr = 8'h18;
  localparam logic [7:0] AddrAlign    = 8'h1c;
  localparam logic [7:0] AddrDac      = 8'h20;   // nine words, 0x20-0x40
  localparam logic [7:0] AddrErrors   = 8'h60;   // eight words, 0x60-0x7c
  localparam logic [7:0] AddrForceZq  = 8'h80;
  localparam logic [7:0] AddrForceDly = 8'h84;
  localparam logic [7:0] AddrForceCal = 8'h88;
  localparam logic [7:0] AddrFrames   = 8'h8c;
  localparam logic [7:0] AddrForceDac = 8'ha0;   // nine words, 0xa0-0xc0

  logic write;
  assign write     = psel_i && penable_i && pwrite_i;
  assign pready_o  = 1'b1;
  assign pslverr_o = 1'b0;

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      train_o           <= 1'b0;
      maint_o           <= 1'b0;
      test_o            <= 1'b0;
      test_clear_o      <= 1'b0;
      threshold_o       <= SpdThreshold;
      force_zq_o        <= 1'b0;
      force_pu_o        <= '0;
      force_pd_o        <= '0;
      force_dly_o       <= 1'b0;
      force_dly_code_o  <= '0;
      force_cal_o       <= 1'b0;
      force_cal_value_o <= 1'b0;
      force_dac_o       <= '0;
      force_dac_code_o  <= '0;
      strobe_slip_o     <= 1'b0;
    end else begin
      train_o      <= 1'b0;
      maint_o      <= 1'b0;
      test_clear_o <= 1'b0;
      if (slip_i) strobe_slip_o <= 1'b1;
      if (write) begin
        case (paddr_i)
          AddrCtrl: begin
            train_o <= pwdata_i[0];
            maint_o <= pwdata_i[1];
            test_o  <= pwdata_i[2];
          end
          AddrStatus:   if (pwdata_i[5]) strobe_slip_o <= 1'b0;
          AddrSpeedThr: threshold_o <= pwdata_i[11:0];
          AddrFrames:   test_clear_o <= 1'b1;
          AddrForceZq: begin
            force_zq_o <= pwdata_i[31];
            force_pu_o <= pwdata_i[5:0];
            force_pd_o <= pwdata_i[13:8];
          end
          AddrForceDly: begin
            force_dly_o      <= pwdata_i[31];
            force_dly_code_o <= pwdata_i[5:0];
          end
          AddrForceCal: begin
            force_cal_o       <= pwdata_i[31];
            force_cal_value_o <= pwdata_i[0];
          end
          default: begin
            for (int r = 0; r < 9; r++) begin
              if (paddr_i == AddrForceDac + 8'(4 * r)) begin
                force_dac_o[r]      <= pwdata_i[31];
                force_dac_code_o[r] <= pwdata_i[6:0];
              end
            end
          end
        endcase
      end
    end
  end

  always_comb begin
    prdata_o = '0;
    case (paddr_i)
      AddrCtrl:     prdata_o[2] = test_o;
      AddrStatus:   prdata_o = {16'd0, step_i, 3'd0, burst_req_i, cal_i, suspect_i, strobe_slip_o,
                                train_err_i, strobe_err_i, zq_err_i, trained_i, busy_i};
      AddrStepErr:  prdata_o[15:0] = step_err_i;
      AddrZq:       prdata_o = {18'd0, drv_pd_i, 2'd0, term_pu_i};
      AddrDelay:    prdata_o[5:0] = dly_i;
      AddrSpeed:    prdata_o[11:0] = speed_count_i;
      AddrSpeedThr: prdata_o[11:0] = threshold_o;
      AddrAlign:    prdata_o = offset_i;
      AddrForceZq:  prdata_o = {force_zq_o, 17'd0, force_pd_o, 2'd0, force_pu_o};
      AddrForceDly: prdata_o = {force_dly_o, 25'd0, force_dly_code_o};
      AddrForceCal: prdata_o = {force_cal_o, 30'd0, force_cal_value_o};
      AddrFrames:   prdata_o[15:0] = test_frames_i;
      default: begin
        for (int r = 0; r < 9; r++) begin
          if (paddr_i == AddrDac + 8'(4 * r))      prdata_o[6:0] = dac_i[r];
          if (paddr_i == AddrForceDac + 8'(4 * r)) prdata_o = {force_dac_o[r], 24'd0, force_dac_code_o[r]};
        end
        for (int b = 0; b < 8; b++) begin
          if (paddr_i == AddrErrors + 8'(4 * b)) prdata_o[15:0] = test_errors_i[b];
        end
      end
    endcase
  end

endmodule
