// One data bit's receive words in clk100: finds a training frame's start (a 1 after a whole word of
// zeros), checks the frame's PRBS7 against the bit's seed, and aligns the core's words at the
// committed offset.
module bit_rx #(
  parameter logic [6:0] Seed = 7'h7f
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,     // raw word from the FIFO, any bit offset
  input  logic        valid_i,
  input  logic        arm_i,      // look for the next frame start, then check that frame
  input  logic        commit_i,   // align the core's words at the offset found last
  output logic        done_o,     // the armed check has ended
  output logic        pass_o,     // and found no error
  output logic [4:0]  errors_o,   // errors in that frame, saturating
  output logic [3:0]  found_o,    // frame-start offset found last
  output logic [3:0]  offset_o,   // committed offset
  output logic [15:0] word_o,
  output logic        valid_o
);

  import couple_pkg::*;

  typedef enum logic [1:0] {Idle, Look, Check, Done} state_e;

  state_e      state_q;
  logic [15:0] prev_q;
  logic        zero_q;       // the word before prev_q was all zeros
  logic [31:0] window;
  logic [3:0]  first_one;
  logic [6:0]  lfsr_q;
  logic [3:0]  count_q;
  logic [4:0]  errors_q;
  logic [15:0] aligned, expected;
  logic [22:0] next_word;
  logic [4:0]  word_errors;

  assign window = {word_i, prev_q};

  always_comb begin
    first_one = '0;
    for (int i = 15; i >= 0; i--) begin
      if (prev_q[i]) first_one = 4'(i);
    end
  end

  assign aligned   = window[{1'b0, found_o} +: 16];
  assign next_word = prbs7_word(lfsr_q);
  assign expected  = next_word[15:0];

  always_comb begin
    word_errors = '0;
    for (int i = 0; i < 16; i++) word_errors = word_errors + 5'(aligned[i] ^ expected[i]);
  end

  logic [5:0] error_sum;
  assign error_sum = 6'(errors_q) + 6'(word_errors);

  // the frame's first word is not compared: checking starts with its second
  localparam logic [22:0] AfterFirst = prbs7_word(Seed);

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q  <= Idle;
      prev_q   <= '0;
      zero_q   <= 1'b0;
      found_o  <= '0;
      lfsr_q   <= '0;
      count_q  <= '0;
      errors_q <= '0;
      pass_o   <= 1'b0;
    end else begin
      if (valid_i) begin
        prev_q <= word_i;
        zero_q <= prev_q == '0;
      end

      case (state_q)
        Idle, Done: ;
        Look: begin
          if (valid_i && zero_q && prev_q != '0) begin
            found_o  <= first_one;
            lfsr_q   <= AfterFirst[22:16];
            count_q  <= '0;
            errors_q <= '0;
            state_q  <= Check;
          end
        end
        Check: begin
          if (!valid_i) begin
            pass_o  <= 1'b0;
            state_q <= Done;
          end else begin
            lfsr_q   <= next_word[22:16];
            count_q  <= count_q + 4'd1;
            errors_q <= error_sum > 6'd31 ? 5'd31 : error_sum[4:0];
            if (count_q == 4'(FramePrbs - 2)) begin
              pass_o  <= errors_q == '0 && word_errors == '0;
              state_q <= Done;
            end
          end
        end
        default: state_q <= Idle;
      endcase

      if (arm_i) begin
        state_q <= Look;
        pass_o  <= 1'b0;
      end
    end
  end

  assign done_o   = state_q == Done;
  assign errors_o = errors_q;

  // core words
  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      offset_o <= '0;
      word_o   <= '0;
      valid_o  <= 1'b0;
    end else begin
      if (commit_i) offset_o <= found_o;
      word_o  <= window[{1'b0, offset_o} +: 16];
      valid_o <= valid_i;
    end
  end

endmodule
