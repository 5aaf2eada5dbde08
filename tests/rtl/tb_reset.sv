// Counts output bits that are unknown after reset. The analog inputs stay unknown while
// reset is asserted, as they are at power-up.
`timescale 1ns/1ps
module tb_reset;
  logic clk = 0, rst_n;
  always #2 clk = ~clk;

  logic        early, div, dec, both_high, tick;
  logic        reg_we = 0;
  logic [3:0]  reg_addr = 0;
  logic [7:0]  reg_wdata = 0, reg_rdata;
  logic [62:0] fine;
  logic        fine_half, fine_quarter;
  logic [5:0]  coarse, tn, tp;
  logic        div_rst_n, bias_en, bias_fast, tuner_en, swap, cal_en, lock, dcc_done;
  logic [1:0]  nsel, dcc_range, tuner_range;
  logic [4:0]  r;
  iwadcc_logic dut (.*);

  int unknown = 0, worst = 0, seed = 5;

  function automatic int count_unknown();
    logic [127:0] outputs;
    int n;
    outputs = {fine, fine_half, fine_quarter, coarse, tn, tp, r, tuner_range, nsel, dcc_range, reg_rdata, div_rst_n,
               bias_en, bias_fast, tuner_en, swap, cal_en, lock, dcc_done};
    n = 0;
    for (int i = 0; i < 128; i++) n += $isunknown(outputs[i]);
    return n;
  endfunction

  task automatic sample(input string where);
    int n;
    n = count_unknown();
    if (n > 0) $display("unknown output bits %0d %s", n, where);
    unknown += n;
  endtask

  always #4 div = (div === 1'bx) ? 1'bx : ~div;

  initial begin
    early = 1'bx; div = 1'bx; dec = 1'bx; both_high = 1'bx; tick = 1'bx;
    #0.5 rst_n = 0;
    #0.5 sample("with reset asserted, before any clock");
    repeat (3) @(negedge clk);
    sample("with reset asserted over clock edges");

    // release, then random analog inputs and a start with the search and the corrector on
    div = 0;
    rst_n = 1;
    repeat (4) @(negedge clk);
    sample("after reset release");
    reg_addr = 0; reg_wdata = 8'h13; reg_we = 1;
    @(negedge clk);
    reg_we = 0;
    for (int i = 0; i < 3000; i++) begin
      early = $random(seed);
      dec = $random(seed);
      both_high = $random(seed);
      tick = $random(seed);
      reg_addr = 4'(i);
      @(negedge clk);
      if (i % 100 == 0) sample($sformatf("running, cycle %0d", i));
    end

    // asynchronous reset in the middle of a run
    #1 rst_n = 0;
    early = 1'bx; dec = 1'bx; both_high = 1'bx; tick = 1'bx;
    #0.5 sample("reset asserted mid-run");
    repeat (2) @(negedge clk);
    sample("reset held mid-run");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
