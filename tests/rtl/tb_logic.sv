// Self-checking Icarus bench for iwadcc_logic: reset (no X on any output),
// bias bypass, start from the presets, gear gains, loop sign, N-select restart,
// and the fine lines against the filter's quarter-unit code.
`timescale 1ns/1ps
module tb_logic;
  logic clk = 0, rst_n;
  always #2 clk = ~clk;

  int failures = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin failures++; $display("FAIL %s (t=%0t)", what, $time); end
  endtask

  logic        early = 0, div = 0, dec = 0, both_high = 0, tick = 0, reg_we = 0;
  logic [3:0]  reg_addr = 0;
  logic [7:0]  reg_wdata = 0, reg_rdata;
  logic [62:0] fine;
  logic        fine_half, fine_quarter;
  logic [5:0]  coarse, tn, tp;
  logic        div_rst_n, bias_en, bias_fast, tuner_en, swap, cal_en, lock, dcc_done;
  logic [1:0]  nsel, dcc_range, tuner_range;
  logic [4:0]  r;
  iwadcc_logic dut (.*);

  function automatic int fine_code(); return $countones(fine); endfunction
  function automatic int fine_quarters(); return 4 * $countones(fine) + 2 * fine_half + fine_quarter; endfunction
  function automatic bit fine_is_therm();
    return fine === (63'h7FFF_FFFF_FFFF_FFFF >> (63 - $countones(fine)));
  endfunction
  // Icarus 13 misreads $isunknown of some concatenations, so the vector is passed whole
  function automatic bit known(input logic [127:0] value);
    return !$isunknown(value);
  endfunction
  task automatic cyc(input int n = 1); repeat (n) @(negedge clk); endtask
  task automatic wr(input [3:0] a, input [7:0] d);
    reg_addr = a; reg_wdata = d; reg_we = 1; cyc(); reg_we = 0;
  endtask
  task automatic all_known(input string what);
    check(known(fine) && known({coarse, tn, tp, r, nsel, reg_rdata}) &&
          known({fine_half, fine_quarter, div_rst_n, bias_en, bias_fast, tuner_en, swap, cal_en, lock,
                 dcc_done, dcc_range, tuner_range}), {"no X on any output: ", what});
  endtask

  int n_fast, t_rel, c0, j;
  bit ok;

  // every line against the filter's code: the thermometer carries its whole units, the half
  // and quarter lines its two fraction bits
  int line_checks = 0, line_misses = 0, half_high = 0, quarter_high = 0;
  always @(negedge clk)
    if (rst_n === 1'b1 && dut.rst_ni === 1'b1) begin
      line_checks++;
      if (!fine_is_therm() || fine_code() != dut.u_pi.code[7:2] || fine_half !== dut.u_pi.code[1]
          || fine_quarter !== dut.u_pi.code[0]) line_misses++;
      half_high += fine_half;
      quarter_high += fine_quarter;
    end

  initial begin
    #0.5 rst_n = 0;
    #0.5 all_known("reset asserted, before any clock");
    check(fine_code() == 32 && fine_is_therm() && !fine_half && !fine_quarter && coarse == 32 && nsel == 2 && !div_rst_n &&
          !bias_en && !bias_fast && !tuner_en && tn == 0 && tp == 0 && r == 0 && tuner_range == 0 && !swap &&
          !cal_en && !lock, "reset values on the outputs");
    cyc(3);
    all_known("reset held over clock edges");
    rst_n = 1;
    // synchroniser: two edges, then bias_en; bias_fast for 25 cycles
    n_fast = 0; ok = 1;
    for (j = 0; j < 40; j++) begin
      cyc(); all_known("after reset release");
      n_fast += bias_fast;
      ok &= !div_rst_n;
    end
    check(n_fast == 25, $sformatf("bias_fast high for 25 cycles (saw %0d)", n_fast));
    check(bias_en && tuner_en && !bias_fast, "bias_en and tuner_en high after reset");
    check(ok, "div_rst_n low while disabled");

    // presets follow while disabled
    wr(1, 8'd20); wr(2, 8'd40); wr(3, 8'h62);   // coarse 20, fine 40, 6 gears, start gear 2
    cyc();
    check(coarse == 20 && fine_quarters() == 160 && fine_is_therm() && !div_rst_n,
          "disabled: outputs follow the presets, no fraction");
    // gear 2 from acquisition {3,1},{3,3}: kp shift 3, ki shift 7
    check(dut.u_seq.gear == 2 && dut.u_seq.kp_m == 3 && dut.u_seq.kp_s == 3 &&
          dut.u_seq.ki_m == 3 && dut.u_seq.ki_s == 7, "gear 2 gains: kp/2^2, ki/4^2");

    // enable with skip search; early = 1 throughout: code must fall
    early = 1;
    wr(0, 8'h31);                                 // enable, nsel 2, skip search
    @(posedge div_rst_n); t_rel = $time;
    check(clk === 1'b1, "div_rst_n released on a rising clock edge");
    cyc();
    check(fine_quarters() == 160, "first decision after release ignored");
    cyc(60);
    c0 = dut.integ[20:15];
    check(c0 < 39 && fine_code() < 40 && fine_is_therm(), $sformatf("early run lowers the fine code (40 -> %0d)", c0));
    check(coarse == 20 && dut.u_seq.gear == 2 && div_rst_n, "coarse and gear held while running");
    early = 0; cyc(40);
    check(dut.integ[20:15] > c0, $sformatf("late run raises the fine code (%0d -> %0d)", c0, dut.integ[20:15]));
    reg_addr = 8; #0.1; check(reg_rdata == 0, "status reads 0 (no search, no lock)");
    reg_addr = 9; #0.1; check(reg_rdata == 20, "coarse read back");
    reg_addr = 11; #0.1; check(reg_rdata == 0, "tn read back");

    // writing a new N select resets the counter and restarts from the presets
    reg_addr = 0; reg_wdata = 8'h29; reg_we = 1; @(posedge clk); #0.1; reg_we = 0;
    check(!div_rst_n && nsel == 1, "new N select: counter reset on the same edge");
    @(posedge div_rst_n);
    check(fine_code() == 40, "restart from the fine preset");
    cyc();
    // disable: back to the presets
    wr(0, 8'h28); cyc(2);
    check(!div_rst_n && fine_code() == 40 && coarse == 20,
          $sformatf("disable: back to presets, counter reset (%0d %0d %0d)", div_rst_n, fine_code(), coarse));
    // start gear above the last gear is clamped to the tracking gear
    wr(3, 8'h39); cyc();
    check(dut.u_seq.gear == 2 && dut.u_seq.kp_s == 6 && dut.u_seq.ki_s == 13,
          "start gear beyond the ladder clamps to tracking");

    // a write of the bias bypass length restarts the bypass; 0 ends it at once
    wr(13, 8'd4); cyc();
    n_fast = 0;
    for (j = 0; j < 10; j++) begin cyc(); n_fast += bias_fast; end
    check(n_fast == 3 || n_fast == 4, $sformatf("bias bypass restarted for 4 cycles (saw %0d)", n_fast));
    wr(13, 8'd30); cyc(2); wr(13, 8'd0); cyc(2);
    check(!bias_fast, "bias bypass ended by a write of 0");

    // asynchronous reset in the middle of a run
    wr(3, 8'h60); wr(0, 8'h31); cyc(30);
    #1 rst_n = 0; #0.5;
    all_known("reset asserted mid-run");
    check(!div_rst_n && fine_code() == 32 && !fine_half && !fine_quarter && coarse == 32, "asynchronous reset mid-run");
    check(line_checks > 200 && line_misses == 0 && half_high > 10 && quarter_high > 10,
          $sformatf("fine lines against the code: %0d misses in %0d cycles, half line high %0d, quarter line high %0d",
                    line_misses, line_checks, half_high, quarter_high));

    $display("RESULT failures=%0d checks=%0d", failures, checks);
    $finish;
  end
  initial begin #100us; $display("FAIL timeout"); $display("RESULT failures=1 checks=0"); $finish; end
endmodule
