`timescale 1ns / 1ps
// zq_ctrl searching on the replica-and-comparator model of one corner: the comparator's decision
// against code, from the transistor run, read as a table (+table=FILE, one bit a line, $readmemh).
// Table index {case, phase_pd, cmp_swap, code}: case 0 holds the bench's 240 ohm, case 1 a
// resistor that no code meets, whose calibration follows the first without a reset (+cases=2).
// Prints name = number lines: the codes, zq_err and the cycles to done of each calibration, and
// a trace line for every code the replica is given.

module zq_tb;

  localparam int StepCycles = 8;
  localparam int CalCycles = 4 * 6 * StepCycles;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       cmp_swap, phase_pd, busy, done, zq_err;
  logic [5:0] pu_code, pd_code;

  logic       decision [0:511];
  logic       which = 1'b0;
  int         cases = 1;
  int         cycle = 0;
  int         took;
  string      path;

  zq_ctrl #(.StepCycles(StepCycles)) dut (
    .clk_i(clk), .rst_ni(rst_n), .start_i(start), .cmp_i(cmp), .cmp_swap_o(cmp_swap), .phase_pd_o(phase_pd),
    .pu_code_o(pu_code), .pd_code_o(pd_code), .busy_o(busy), .done_o(done), .zq_err_o(zq_err)
  );

  always #5 clk = ~clk;
  always @(posedge clk) cycle <= cycle + 1;

  // the comparator decides on clk's falling edge and holds its output to the next decision
  always @(negedge clk) cmp <= decision[{which, phase_pd, cmp_swap, phase_pd ? pd_code : pu_code}];

  // trace of the codes under trial
  always @(posedge clk) begin
    #1;
    if (busy) $display("trace %0d %0d %0d %0d %0d", which, cycle, phase_pd, cmp_swap, phase_pd ? pd_code : pu_code);
  end

  task automatic calibrate(output int cycles_to_done);
    @(posedge clk);
    start <= 1'b1;
    // the edge that takes start
    @(posedge clk);
    start <= 1'b0;
    cycles_to_done = 0;
    #1;
    while (!done) begin
      @(posedge clk);
      #1;
      cycles_to_done++;
      if (cycles_to_done > CalCycles) begin
        $display("error: no done within %0d cycles", CalCycles);
        $fatal(1);
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("table=%s", path)) begin
      $display("error: no +table=FILE");
      $fatal(1);
    end
    void'($value$plusargs("cases=%d", cases));
    if (cases < 1 || cases > 2) begin
      $display("error: +cases must be 1 or 2");
      $fatal(1);
    end
    $readmemh(path, decision);
    for (int index = 0; index < 256 * cases; index++) begin
      if (decision[index] !== 1'b0 && decision[index] !== 1'b1) begin
        $display("error: table entry %0d is missing or not a bit", index);
        $fatal(1);
      end
    end

    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (2) @(posedge clk);
    calibrate(took);
    $display("pu_code = %0d", pu_code);
    $display("pd_code = %0d", pd_code);
    $display("zq_err = %0d", zq_err);
    $display("cycles = %0d", took);
    $display("cal_cycles = %0d", CalCycles);
    if (cases == 2) begin
      which = 1'b1;
      repeat (4) @(posedge clk);
      calibrate(took);
      $display("err_pu_code = %0d", pu_code);
      $display("err_pd_code = %0d", pd_code);
      $display("err_zq_err = %0d", zq_err);
      $display("err_cycles = %0d", took);
    end
    $finish;
  end

endmodule
