// Edge counter on the speed ring's output (the ring divided by 8, 180-360 MHz over the corners).
// clear_i and count_i come from clk100 and never change together; the count is read in clk100 only
// while it holds still.
module speed_count #(
  parameter int Width = 9
) (
  input  logic             osc_i,
  input  logic             clear_i,
  input  logic             count_i,
  output logic [Width-1:0] count_o
);

  logic [1:0] clear_s, count_s;

  // no reset: the ring runs only while enabled, and the first clear sets every flop
  always_ff @(posedge osc_i) begin
    clear_s <= {clear_s[0], clear_i};
    count_s <= {count_s[0], count_i};
    // saturates: a count that wrapped would read as slow silicon and leave cal low
    if (clear_s[1])                       count_o <= '0;
    else if (count_s[1] && count_o != '1) count_o <= count_o + Width'(1);
  end

endmodule
