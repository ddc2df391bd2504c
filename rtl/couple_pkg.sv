// Shared constants and the PRBS7 word function of the data slice.
package couple_pkg;

  localparam int DataBits  = 8;
  localparam int Receivers = 9;   // eight data receivers and the strobe's
  localparam int StrobeRx  = 8;

  // transmit pattern sources
  typedef enum logic [1:0] {
    TxQuiet  = 2'd0,   // line parked low, no strobe
    TxStrobe = 2'd1,   // strobe only, data parked low
    TxFrames = 2'd2,   // training frames with the strobe
    TxData   = 2'd3    // core words with the strobe
  } tx_mode_e;

  // training steps, also the step field of the status register
  typedef enum logic [3:0] {
    StepIdle      = 4'd0,
    StepZq        = 4'd1,
    StepSpeed     = 4'd2,
    StepOffset    = 4'd3,
    StepPresent   = 4'd4,
    StepCentre    = 4'd5,
    StepPattern   = 4'd6,
    StepRecentre  = 4'd7,
    StepConfirm   = 4'd8,
    StepSlipCheck = 4'd9,
    StepDone      = 4'd10
  } step_e;

  // a training frame: FrameIdle words of zeros, then PRBS7 words from the bit's seed
  localparam int FrameWords = 16;
  localparam int FrameIdle  = 2;
  localparam int FramePrbs  = FrameWords - FrameIdle;

  localparam logic [15:0] StrobeWord = 16'h5555;   // 1010..., bit 0 first

  // every seed has bit 6 set, so each frame opens with a 1 after the idle zeros
  function automatic logic [6:0] prbs_seed(input int bit_index);
    case (bit_index)
      0:       return 7'h7f;
      1:       return 7'h71;
      2:       return 7'h63;
      3:       return 7'h55;
      4:       return 7'h47;
      5:       return 7'h79;
      6:       return 7'h6b;
      default: return 7'h5d;
    endcase
  endfunction

  // x^7 + x^6 + 1: the output is state bit 6, bit 0 of the word goes first
  function automatic logic [22:0] prbs7_word(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] word;
    s = state;
    for (int i = 0; i < 16; i++) begin
      word[i] = s[6];
      s = {s[5:0], s[6] ^ s[5]};
    end
    return {s, word};
  endfunction

  function automatic logic [2:0] bin2gray3(input logic [2:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [2:0] gray2bin3(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction

  function automatic logic [1:0] gray2bin2(input logic [1:0] g);
    return {g[1], g[1] ^ g[0]};
  endfunction

endpackage
