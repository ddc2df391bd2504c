// Reset test: every input but the two core clocks is X until reset ends; afterwards every output
// of the top must be known (no X, no Z) at each of the next CheckCycles clk100 cycles, while paddr
// steps through the register block.
`timescale 1ns / 1ps
module reset_test;

  localparam int ResetCycles = 16;
  localparam int CheckCycles = 200;

  logic             clk100 = 1'b0;
  logic             clk200 = 1'b0;
  logic             rst_n;
  logic             rx_clk200;
  logic [7:0][15:0] tx_word;
  logic             maint_req;
  logic             psel, penable, pwrite;
  logic [7:0]       paddr;
  logic [31:0]      pwdata;
  logic [7:0][7:0]  rx_w8;
  logic [8:0]       rx_q;
  logic             zq_cmp, spd_osc;

  wire  [7:0][15:0] rx_word;
  wire              rx_valid, burst_req, busy, trained, zq_err, strobe_err, train_err, strobe_slip;
  wire  [31:0]      prdata;
  wire              pready, pslverr;
  wire  [8:0][7:0]  tx_d8;
  wire  [5:0]       drv_pd, term_pu, dly;
  wire  [8:0][6:0]  dac;
  wire              cal, zq_swap, zq_phase_pd, spd_en;

  always #5.0 clk100 = ~clk100;
  always #2.5 clk200 = ~clk200;

  couple_top u_top (
    .clk100_i(clk100), .rst_ni(rst_n), .clk200_i(clk200), .rx_clk200_i(rx_clk200),
    .tx_word_i(tx_word), .rx_word_o(rx_word), .rx_valid_o(rx_valid),
    .maint_req_i(maint_req), .burst_req_o(burst_req), .busy_o(busy), .trained_o(trained),
    .zq_err_o(zq_err), .strobe_err_o(strobe_err), .train_err_o(train_err),
    .strobe_slip_o(strobe_slip),
    .psel_i(psel), .penable_i(penable), .pwrite_i(pwrite), .paddr_i(paddr), .pwdata_i(pwdata),
    .prdata_o(prdata), .pready_o(pready), .pslverr_o(pslverr),
    .tx_d8_o(tx_d8), .rx_w8_i(rx_w8), .rx_q_i(rx_q), .drv_pd_o(drv_pd), .term_pu_o(term_pu),
    .dac_o(dac), .dly_o(dly), .cal_o(cal), .zq_cmp_i(zq_cmp), .zq_swap_o(zq_swap),
    .zq_phase_pd_o(zq_phase_pd), .spd_en_o(spd_en), .spd_osc_i(spd_osc)
  );

  // one flag per output port, set once it is seen unknown
  localparam int Outputs = 21;
  logic [Outputs-1:0] unknown = '0;
  string names [Outputs] = '{"rx_word_o", "rx_valid_o", "burst_req_o", "busy_o", "trained_o",
    "zq_err_o", "strobe_err_o", "train_err_o", "strobe_slip_o", "prdata_o", "pready_o",
    "pslverr_o", "tx_d8_o", "drv_pd_o", "term_pu_o", "dly_o", "dac_o", "cal_o", "zq_swap_o",
    "zq_phase_pd_o", "spd_en_o"};

  task automatic check_outputs();
    logic [Outputs-1:0] now;
    now = {$isunknown(spd_en), $isunknown(zq_phase_pd), $isunknown(zq_swap), $isunknown(cal),
           $isunknown(dac), $isunknown(dly), $isunknown(term_pu), $isunknown(drv_pd),
           $isunknown(tx_d8), $isunknown(pslverr), $isunknown(pready), $isunknown(prdata),
           $isunknown(strobe_slip), $isunknown(train_err), $isunknown(strobe_err), $isunknown(zq_err),
           $isunknown(trained), $isunknown(busy), $isunknown(burst_req), $isunknown(rx_valid),
           $isunknown(rx_word)};
    unknown = unknown | now;
  endtask

  initial begin
    rst_n     = 1'b0;
    rx_clk200 = 1'bx;
    tx_word   = 'x;
    maint_req = 1'bx;
    psel      = 1'bx;
    penable   = 1'bx;
    pwrite    = 1'bx;
    paddr     = 'x;
    pwdata    = 'x;
    rx_w8     = 'x;
    rx_q      = 'x;
    zq_cmp    = 1'bx;
    spd_osc   = 1'bx;
    repeat (ResetCycles) @(posedge clk100);

    // reset ends: inputs idle and known
    #1;
    rst_n     = 1'b1;
    rx_clk200 = 1'b0;
    tx_word   = '0;
    maint_req = 1'b0;
    psel      = 1'b0;
    penable   = 1'b0;
    pwrite    = 1'b0;
    paddr     = '0;
    pwdata    = '0;
    rx_w8     = '0;
    rx_q      = '0;
    zq_cmp    = 1'b0;
    spd_osc   = 1'b0;
    // prdata follows paddr, so every register address is read in turn
    for (int cycle = 0; cycle < CheckCycles; cycle++) begin
      @(negedge clk100);
      check_outputs();
      paddr = 8'(4 * (cycle % 64));
    end

    for (int i = 0; i < Outputs; i++) begin
      if (unknown[i]) $display("unknown after reset: %s", names[i]);
    end
    $display("outputs_checked = %0d", Outputs);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
