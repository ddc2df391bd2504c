// Receive FIFO from the strobe's rx_clk200 into clk100: pairs the deserialiser's bytes into 16-bit
// words, four entries deep, Gray write pointer. Also publishes, synchronised into clk100, the write
// pointer (strobe-present count) and a Gray count of every rx_clk200 cycle (slip suspicion).
module rx_fifo #(
  parameter int Lanes = 8
) (
  input  logic                   clk100_i,
  input  logic                   rst_ni,      // synchronous to clk100
  input  logic                   clear_i,     // clk100: restart both sides
  input  logic                   rx_clk_i,
  input  logic [Lanes-1:0][7:0]  rx_w8_i,
  output logic [Lanes-1:0][15:0] word_o,
  output logic                   valid_o,
  output logic [2:0]             wptr_o,      // clk100, binary
  output logic [1:0]             div_o        // clk100, binary
);

  import couple_pkg::*;

  // write-side reset: asserted asynchronously, released by two rx_clk200 edges
  logic wreset_nq;

  always_ff @(posedge clk100_i) begin
    if (!rst_ni) wreset_nq <= 1'b0;
    else         wreset_nq <= !clear_i;
  end

  logic [1:0] release_q;
  logic       wrst_n;

  always_ff @(posedge rx_clk_i or negedge wreset_nq) begin
    if (!wreset_nq) release_q <= 2'b00;
    else            release_q <= {release_q[0], 1'b1};
  end

  assign wrst_n = release_q[1];

  // write side
  logic                  half_q;
  logic [Lanes-1:0][7:0] low_q;
  logic [2:0]            wbin_q, wgray_q;
  logic [1:0]            div_gray_q;
  logic [2:0]            wbin_next;

  assign wbin_next = wbin_q + 3'd1;

  always_ff @(posedge rx_clk_i or negedge wrst_n) begin
    if (!wrst_n) begin
      half_q     <= 1'b0;
      low_q      <= '0;
      wbin_q     <= '0;
      wgray_q    <= '0;
      div_gray_q <= '0;
    end else begin
      half_q     <= ~half_q;
      div_gray_q <= {div_gray_q[0], ~div_gray_q[1]};   // 00 01 11 10
      if (!half_q) begin
        low_q <= rx_w8_i;
      end else begin
        wbin_q  <= wbin_next;
        wgray_q <= bin2gray3(wbin_next);
      end
    end
  end

  logic [Lanes-1:0][15:0] mem_q [4];

  always_ff @(posedge rx_clk_i) begin
    if (half_q) begin
      for (int l = 0; l < Lanes; l++) mem_q[wbin_q[1:0]][l] <= {rx_w8_i[l], low_q[l]};
    end
  end

  // read side
  logic [2:0] wgray_s, wbin_s, rbin_q, fill;
  logic [1:0] div_gray_s;
  logic       started_q;

  sync_2ff #(.Width(3)) u_sync_wptr (
    .clk_i(clk100_i), .rst_ni(rst_ni), .d_i(wgray_q), .q_o(wgray_s));

  sync_2ff #(.Width(2)) u_sync_div (
    .clk_i(clk100_i), .rst_ni(rst_ni), .d_i(div_gray_q), .q_o(div_gray_s));

  assign wbin_s = gray2bin3(wgray_s);
  assign fill   = wbin_s - rbin_q;

  // reading starts at two words of fill, which mesochronous clocks then hold within one
  always_ff @(posedge clk100_i) begin
    if (!rst_ni || clear_i) begin
      rbin_q    <= '0;
      started_q <= 1'b0;
      valid_o   <= 1'b0;
      word_o    <= '0;
    end else if (!started_q) begin
      valid_o   <= 1'b0;
      started_q <= fill >= 3'd2 && fill <= 3'd4;
      if (fill > 3'd4) rbin_q <= wbin_s - 3'd2;
    end else if (fill == 3'd0 || fill > 3'd4) begin
      valid_o   <= 1'b0;
      started_q <= 1'b0;
    end else begin
      word_o  <= mem_q[rbin_q[1:0]];
      rbin_q  <= rbin_q + 3'd1;
      valid_o <= 1'b1;
    end
  end

  assign wptr_o = wbin_s;
  assign div_o  = gray2bin2(div_gray_s);

endmodule
