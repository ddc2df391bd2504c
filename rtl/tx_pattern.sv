// Transmit words in clk100 for the eight data bits and the strobe: parked line, strobe alone,
// training frames (idle words, then PRBS7 from each bit's seed) or the core's words.
module tx_pattern (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  couple_pkg::tx_mode_e mode_i,
  input  logic [7:0][15:0]     word_i,
  output logic [8:0][15:0]     word_o
);

  import couple_pkg::*;

  logic [3:0]       frame_q;
  logic             framing;
  logic [7:0][15:0] prbs;

  assign framing = mode_i == TxFrames;

  always_ff @(posedge clk_i) begin
    if (!rst_ni || !framing) frame_q <= '0;
    else                     frame_q <= frame_q + 4'd1;
  end

  for (genvar b = 0; b < DataBits; b++) begin : gen_prbs
    prbs7_gen #(.Seed(prbs_seed(b))) u_prbs (
      .clk_i (clk_i),
      .rst_ni(rst_ni),
      .load_i(frame_q == 4'(FrameIdle - 1)),
      .step_i(frame_q >= 4'(FrameIdle)),
      .word_o(prbs[b])
    );
  end

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      word_o <= '0;
    end else begin
      for (int b = 0; b < DataBits; b++) begin
        case (mode_i)
          TxFrames: word_o[b] <= frame_q >= 4'(FrameIdle) ? prbs[b] : '0;
          TxData:   word_o[b] <= word_i[b];
          default:  word_o[b] <= '0;
        endcase
      end
      word_o[StrobeRx] <= mode_i == TxQuiet ? '0 : StrobeWord;
    end
  end

endmodule
