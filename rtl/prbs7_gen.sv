// PRBS7 (x^7 + x^6 + 1) generator, sixteen bits a clk100 cycle, bit 0 first on the line.
module prbs7_gen #(
  parameter logic [6:0] Seed = 7'h7f
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        load_i,   // restart at the seed
  input  logic        step_i,   // advance one word
  output logic [15:0] word_o
);

  import couple_pkg::*;

  logic [6:0]  state_q;
  logic [22:0] next;

  assign next   = prbs7_word(state_q);
  assign word_o = next[15:0];

  always_ff @(posedge clk_i) begin
    if (!rst_ni || load_i) state_q <= Seed;
    else if (step_i)       state_q <= next[22:16];
  end

endmodule
