// cocotb harness: the two related core clocks, the speed ring, and the top.
`timescale 1ns / 1ps
module tb_top;

  logic             clk100 = 1'b0;
  logic             clk200 = 1'b0;
  logic             rst_n;
  logic             rx_clk200;
  logic [7:0][15:0] tx_word;
  logic [7:0][15:0] rx_word;
  logic             rx_valid;
  logic             maint_req;
  logic             burst_req, busy, trained, zq_err, strobe_err, train_err, strobe_slip;
  logic             psel, penable, pwrite;
  logic [7:0]       paddr;
  logic [31:0]      pwdata, prdata;
  logic             pready, pslverr;
  logic [8:0][7:0]  tx_d8;
  logic [7:0][7:0]  rx_w8;
  logic [8:0]       rx_q;
  logic [5:0]       drv_pd, term_pu, dly;
  logic [8:0][6:0]  dac;
  logic             cal, zq_cmp, zq_swap, zq_phase_pd, spd_en;
  logic             spd_osc = 1'b0;
  real              spd_half_ns = 1.0;

  always #5.0 clk100 = ~clk100;
  always #2.5 clk200 = ~clk200;

  // the speed ring runs only while enabled
  always begin
    if (spd_en === 1'b1) #(spd_half_ns) spd_osc = ~spd_osc;
    else begin
      spd_osc = 1'b0;
      @(spd_en);
    end
  end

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

endmodule
