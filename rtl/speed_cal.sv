// Gain bit from a transistor-speed reading: runs the speed ring, counts its divided output's edges
// over Window clk100 cycles and sets cal when the count reaches the threshold (fast silicon). Not
// trained.
module speed_cal #(
  parameter int Window = 64,
  parameter int Width  = 12
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic [Width-1:0] threshold_i,
  input  logic             osc_i,       // the ring's output
  output logic             ring_en_o,
  output logic [Width-1:0] count_o,
  output logic             cal_o,
  output logic             done_o
);

  // ring start, clear, count window, hold and read; 8 cycles cover the synchronisers at each step
  localparam int Gap = 8;
  // 64 cycles of a 360 MHz output count 230, so 9 bits keep twice that before the counter saturates
  localparam int CountWidth = 9;

  typedef enum logic [2:0] {Idle, Start, Clear, Count, Hold, Read} state_e;

  state_e                state_q;
  logic [7:0]            timer_q;
  logic                  clear_q, count_q;
  logic [CountWidth-1:0] ring_count, ring_count_s;

  speed_count #(.Width(CountWidth)) u_count (
    .osc_i  (osc_i),
    .clear_i(clear_q),
    .count_i(count_q),
    .count_o(ring_count)
  );

  // a static value by the time it is read
  sync_2ff #(.Width(CountWidth)) u_sync_count (
    .clk_i(clk_i), .rst_ni(rst_ni), .d_i(ring_count), .q_o(ring_count_s));

  always_ff @(posedge clk_i) begin
    if (!rst_ni) begin
      state_q   <= Idle;
      timer_q   <= '0;
      clear_q   <= 1'b0;
      count_q   <= 1'b0;
      ring_en_o <= 1'b0;
      count_o   <= '0;
      cal_o     <= 1'b0;
      done_o    <= 1'b0;
    end else begin
      timer_q <= timer_q + 8'd1;
      case (state_q)
        Idle: begin
          if (start_i) begin
            ring_en_o <= 1'b1;
            done_o    <= 1'b0;
            timer_q   <= '0;
            state_q   <= Start;
          end
        end
        Start: begin
          if (timer_q == 8'(Gap - 1)) begin
            clear_q <= 1'b1;
            timer_q <= '0;
            state_q <= Clear;
          end
        end
        Clear: begin
          if (timer_q == 8'(Gap - 1)) begin
            clear_q <= 1'b0;
            count_q <= 1'b1;
            timer_q <= '0;
            state_q <= Count;
          end
        end
        Count: begin
          if (timer_q == 8'(Window - 1)) begin
            count_q <= 1'b0;
            timer_q <= '0;
            state_q <= Hold;
          end
        end
        Hold: begin
          if (timer_q == 8'(Gap - 1)) begin
            count_o <= Width'(ring_count_s);
            state_q <= Read;
          end
        end
        Read: begin
          cal_o     <= count_o >= threshold_i;
          ring_en_o <= 1'b0;
          done_o    <= 1'b1;
          state_q   <= Idle;
        end
        default: state_q <= Idle;
      endcase
    end
  end

endmodule
