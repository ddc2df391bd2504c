// 16:8 transmit gearbox: each clk100 word leaves as two clk200 bytes, bits 7:0 first.
// clk200 is the serialiser's related clock at exactly twice clk100, so every crossing here is a
// single-cycle path of 5 ns and needs no synchroniser.
module tx_gear #(
  parameter int Lanes = 9
) (
  input  logic                  clk100_i,
  input  logic                  clk200_i,
  input  logic                  rst_ni,    // synchronous to clk100, a related path into clk200
  input  logic [Lanes-1:0][15:0] word_i,
  output logic [Lanes-1:0][7:0]  tx_d8_o
);

  logic [Lanes-1:0][15:0] word_q;
  logic                   toggle_q;

  always_ff @(posedge clk100_i) begin
    if (!rst_ni) begin
      word_q   <= '0;
      toggle_q <= 1'b0;
    end else begin
      word_q   <= word_i;
      toggle_q <= ~toggle_q;
    end
  end

  // the toggle differs from its clk200 copy in the first clk200 cycle after a clk100 edge
  logic                  toggle_seen_q;
  logic                  first_half;
  logic [Lanes-1:0][7:0] half;

  assign first_half = toggle_q != toggle_seen_q;

  for (genvar l = 0; l < Lanes; l++) begin : gen_half
    assign half[l] = first_half ? word_q[l][7:0] : word_q[l][15:8];
  end

  always_ff @(posedge clk200_i) begin
    if (!rst_ni) begin
      toggle_seen_q <= 1'b0;
      tx_d8_o       <= '0;
    end else begin
      toggle_seen_q <= toggle_q;
      tx_d8_o       <= half;
    end
  end

endmodule
