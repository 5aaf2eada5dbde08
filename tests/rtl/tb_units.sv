// Self-checking Icarus bench for pi_filter, thermometer and regs.
// Prints "FAIL ..." for each failed check and "RESULT failures=N checks=M".
// Filter codes are in quarter units (Q6.2), so 32 units read 128.
`timescale 1ns/1ps
module tb_units;
  logic clk = 0, rst_n;                 // rst_n X until asserted at 0.5 ns
  always #2 clk = ~clk;                 // 250 MHz

  int failures = 0, checks = 0;
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin failures++; $display("FAIL %s (t=%0t)", what, $time); end
  endtask

  // ---------------- pi_filter + thermometer
  logic       load = 0, run = 0, early = 0;
  logic [5:0] preset = 6'd32;
  logic [3:0] kp_m = 0, kp_s = 0, ki_m = 0, ki_s = 0;
  logic [7:0] code, code_d;
  logic [20:0] integ;
  logic [62:0] therm;
  pi_filter #(.DITHER(1'b0)) dut_pi (.*);
  thermometer dut_th (.code(code[7:2]), .therm(therm));
  // dithered copy, as built in the logic
  logic [7:0]  dcode, dcode_d;
  logic [20:0] dinteg;
  pi_filter dut_dither (.clk, .rst_n, .load, .run, .early, .preset, .kp_m, .kp_s, .ki_m, .ki_s,
                        .code(dcode), .code_d(dcode_d), .integ(dinteg));
  // start state: one copy with arbitrary values, and one whose values equal a plain load of 32,
  // which must follow the dithered copy cycle by cycle
  localparam logic [20:0] START_INTEG = 21'((27 << 15) + 'h4321);
  logic [7:0]  scode, scode_d, ecode, ecode_d;
  logic [20:0] sinteg, einteg;
  pi_filter #(.START_STATE(1'b1), .START_INTEG(START_INTEG), .START_ACC(13'h1234), .START_DITHER(8'hA5),
              .START_LFSR(16'hBEEF), .START_CODE(8'd161)) dut_start (
    .clk, .rst_n, .load, .run, .early, .preset, .kp_m, .kp_s, .ki_m, .ki_s,
    .code(scode), .code_d(scode_d), .integ(sinteg));
  pi_filter #(.START_STATE(1'b1), .START_INTEG(21'(32 << 15))) dut_same (
    .clk, .rst_n, .load, .run, .early, .preset, .kp_m, .kp_s, .ki_m, .ki_s,
    .code(ecode), .code_d(ecode_d), .integ(einteg));
  int same_misses = 0;
  always @(posedge clk) if (rst_n === 1'b1 && (ecode !== dcode || einteg !== dinteg)) same_misses++;
  logic [5:0]  tcode = 0;
  logic [62:0] therm2;
  thermometer dut_th2 (.code(tcode), .therm(therm2));

  // ---------------- regs
  logic [3:0] reg_addr = 0;
  logic [7:0] reg_wdata = 0, reg_rdata;
  logic       reg_we = 0;
  logic       enable, dcc_en, recal, skip_search, nsel_wr, bias_wr;
  logic [7:0] bias_cycles, fine_per_count;
  logic [5:0] ceiling;
  logic [1:0] nsel;
  logic [5:0] coarse_preset, fine_preset;
  logic [3:0] start_gear, n_gears;
  logic [7:0] kp_acq, ki_acq, kp_trk, ki_trk;
  regs dut_regs (
    .clk, .rst_n, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .enable, .dcc_en, .recal, .nsel, .skip_search, .nsel_wr,
    .coarse_preset, .fine_preset, .start_gear, .n_gears,
    .kp_acq, .ki_acq, .kp_trk, .ki_trk, .bias_cycles, .bias_wr, .fine_per_count, .ceiling,
    .status(8'h5A), .coarse(6'd17), .r(5'd9), .tn(6'd40), .tp(6'd21)
  );

  // inputs change on the falling edge, checks sample before the rising edge
  task automatic cyc(input int n = 1);
    repeat (n) @(negedge clk);
  endtask
  task automatic set_gains(input [3:0] pm, ps, im, is);
    kp_m = pm; kp_s = ps; ki_m = im; ki_s = is;
  endtask
  task automatic do_load(input [5:0] p);
    preset = p; load = 1; run = 0; cyc(); load = 0;
  endtask
  task automatic wr(input [3:0] a, input [7:0] d);
    reg_addr = a; reg_wdata = d; reg_we = 1; cyc(); reg_we = 0;
  endtask
  task automatic rd_is(input [3:0] a, input [7:0] exp, input string what);
    reg_addr = a; #0.1;
    check(reg_rdata === exp, $sformatf("%s: read %0d = 0x%02h (expect 0x%02h)", what, a, reg_rdata, exp));
  endtask

  function automatic real units(input logic [7:0] c);
    return c / 4.0;
  endfunction
  // Icarus 13 misreads $isunknown of some concatenations (a 63-bit last part), so the
  // vector is passed whole
  function automatic bit known(input logic [127:0] value);
    return !$isunknown(value);
  endfunction

  int base_list[3] = '{0, 31, 62};
  int dither_bases[3] = '{1, 31, 61};
  int k_list[7]    = '{0, 1, 17, 64, 100, 191, 255};
  int sum, prev, k, base, lo, hi, j, floor_code, changes_plain, changes_dither;
  bit mono, in_range, seen_half, seen_quarter;
  logic [7:0] last_plain, last_dither;
  logic [62:0] exp_th;

  initial begin
    // ---- reset: no X on any output, reset values (before any clock edge)
    #0.5 rst_n = 0;
    #0.5;
    check(known({code, code_d, integ, therm}), "pi/thermometer outputs known in reset");
    check(known({reg_rdata, enable, dcc_en, recal, nsel, skip_search, nsel_wr,
                 coarse_preset, fine_preset, start_gear, n_gears,
                 kp_acq, ki_acq, kp_trk, ki_trk}), "regs outputs known in reset");
    check(code == 8'd128 && integ == 21'(32 << 15), "pi_filter reset code 32.00");
    cyc(2); rst_n = 1; cyc();

    // ---- thermometer, every code
    for (int c = 0; c < 64; c++) begin
      for (int i = 0; i < 63; i++) exp_th[i] = (c > i);
      tcode = 6'(c); #0.1;
      check(therm2 === exp_th && $countones(therm2) == c, $sformatf("thermometer code %0d", c));
    end

    // ---- sign: a run of early decisions lowers the code, late raises it
    set_gains(4'd1, 4'd2, 4'd1, 4'd3);            // kp 0.25, ki 0.125
    do_load(6'd32);
    check(code == 8'd128 && integ == 21'(32 << 15), "load sets code and integrator to the preset");
    run = 1; early = 1;
    prev = integ; mono = 1;
    for (j = 0; j < 40; j++) begin cyc(); mono &= (integ < prev); prev = integ; end
    check(mono, "early: integrator falls every cycle");
    check(integ == 21'((32 << 15) - 40 * (1 << 12)), "early: integrator = 32 - 40*ki");
    check(code == 8'd107, $sformatf("early: code 32 -> %0.2f (expect 27 - kp = 26.75)", units(code)));
    early = 0; prev = integ; mono = 1;
    for (j = 0; j < 40; j++) begin cyc(); mono &= (integ > prev); prev = integ; end
    check(mono, "late: integrator rises every cycle");
    check(integ == 21'(32 << 15), "late: integrator back to 32");
    check(code == 8'd129, $sformatf("late: code back to %0.2f (expect 32 + kp = 32.25)", units(code)));
    // proportional only: ki = 0, one early moves the code down by kp, not integrated
    set_gains(4'd3, 4'd0, 4'd0, 4'd0);            // kp 3 units
    do_load(6'd20); run = 1;
    early = 1; cyc(); check(code == 8'd68 && integ == 21'(20 << 15), "kp: early gives 20 - 3, integrator unchanged");
    early = 1; cyc(); check(code == 8'd68, "kp: not integrated");
    early = 0; cyc(); check(code == 8'd92, "kp: late gives 20 + 3");
    // a quarter and a half of kp reach the two fraction bits
    set_gains(4'd1, 4'd2, 4'd0, 4'd0);            // kp 0.25
    early = 1; cyc(); check(code == 8'd79 && code[1:0] == 2'b11, "kp 0.25: early gives 19.75");
    set_gains(4'd1, 4'd1, 4'd0, 4'd0);            // kp 0.5
    early = 0; cyc(); check(code == 8'd82 && code[1:0] == 2'b10, "kp 0.5: late gives 20.5");
    set_gains(4'd3, 4'd0, 4'd0, 4'd0);
    early = 0; cyc(); check(code == 8'd92, "kp 3 again: 23");
    // hold: run low keeps the code
    run = 0; early = 1; cyc(3); check(code == 8'd92 && integ == 21'(20 << 15), "run low holds");

    // ---- clamps at 0 and 63
    set_gains(4'd15, 4'd0, 4'd15, 4'd0);          // kp 15, ki 15 units
    do_load(6'd5); run = 1; early = 1; in_range = 1;
    for (j = 0; j < 10; j++) begin cyc(); in_range &= (code == 0); end
    check(in_range && integ == 0, "clamp at 0: code 0 every cycle, integrator 0");
    early = 0; cyc(); check(code == 8'd120, "leaves 0 by ki + kp");
    in_range = 1;
    for (j = 0; j < 10; j++) begin cyc(); in_range &= (j < 3) || (code == 8'd255); end
    check(in_range && integ == 21'h1FFFFF, "clamp at the top: code 63.75, integrator 63.99997");
    // the sum asks for a 64th unit through the sigma-delta: clamped, never wraps
    set_gains(4'd0, 4'd0, 4'd0, 4'd0);
    in_range = 1;
    for (j = 0; j < 64; j++) begin cyc(); in_range &= (code == 8'd255); end
    check(in_range, "sum 63.99997: sigma-delta output clamped to 63.75");
    // kp 0.5 on top of 63.99997: 63.49997 quantizes to 63.25 or 63.5, 63.99997 clamps to 63.75
    set_gains(4'd1, 4'd1, 4'd0, 4'd0);
    in_range = 1;
    for (j = 0; j < 20; j++) begin early = j[0]; cyc(); in_range &= early ? (code == 8'd253 || code == 8'd254) : code == 8'd255; end
    check(in_range, "sum clamped at the top with kp: no wrap");
    early = 1; set_gains(4'd0, 4'd0, 4'd15, 4'd0); cyc(6);
    set_gains(4'd1, 4'd1, 4'd0, 4'd0);            // at 0 with kp 0.5
    in_range = 1;
    for (j = 0; j < 20; j++) begin early = j[0]; cyc(); in_range &= early ? code == 8'd0 : code == 8'd2; end
    check(in_range, "sum clamped at the bottom with kp: 0 or 0.5, no wrap");

    // ---- sigma-delta: over 64 cycles the codes sum to 64 times the input, in quarter units,
    // and stay on the two quarter codes around it
    foreach (base_list[b]) foreach (k_list[q]) begin
      base = base_list[b]; k = k_list[q];
      do_load(6'(base));
      set_gains(4'd0, 4'd0, 4'd1, 4'd8);          // ki = 1/256 unit
      run = 1; early = 0; cyc(k);                 // integrator = base + k/256, 4 * base + k/64 quarters
      set_gains(4'd0, 4'd0, 4'd0, 4'd0);
      cyc(7);                                     // arbitrary accumulator phase
      floor_code = 4 * base + k / 64;
      sum = 0; lo = 256; hi = -1; seen_half = 0; seen_quarter = 0;
      for (j = 0; j < 64; j++) begin
        cyc(); sum += code;
        if (int'(code) < lo) lo = code;
        if (int'(code) > hi) hi = code;
        seen_half |= code[1]; seen_quarter |= code[0];
      end
      check(sum == 256 * base + k && lo >= floor_code && hi <= floor_code + 1,
            $sformatf("sigma-delta %0d + %0d/256: sum %0d over 64 cycles (expect %0d), codes %0.2f..%0.2f",
                      base, k, sum, 256 * base + k, lo / 4.0, hi / 4.0));
      // 100/256 is 1.5625 quarters: both fraction bits must toggle
      if (k == 100)
        check(seen_half && seen_quarter && lo == 4 * base + 1 && hi == 4 * base + 2,
              $sformatf("sigma-delta %0d + 100/256: codes %0.2f..%0.2f (expect %0d.25..%0d.50)",
                        base, lo / 4.0, hi / 4.0, base, base));
    end
    // with kp dither (alternating decisions) the average still follows the integrator
    do_load(6'd40);
    set_gains(4'd0, 4'd0, 4'd5, 4'd6); run = 1; early = 0; cyc(5);   // 40 + 25/64
    set_gains(4'd3, 4'd4, 4'd0, 4'd0);            // kp 3/16
    sum = 0;
    for (j = 0; j < 64; j++) begin early = j[0]; cyc(); sum += code; end
    check(sum >= 256 * 40 + 100 - 1 && sum <= 256 * 40 + 100 + 1,
          $sformatf("sigma-delta with kp dither: sum %0d (expect %0d +/- 1)", sum, 256 * 40 + 100));
    run = 0;

    // ---- the least gains: shift 15 with odd mantissas is held exactly
    do_load(6'd32);
    set_gains(4'd0, 4'd0, 4'd7, 4'd15); run = 1; early = 0; cyc(100);
    check(integ == 21'((32 << 15) + 700), $sformatf("ki 7/2^15: 100 steps add 700 LSB (saw %0d)", integ - (32 << 15)));
    set_gains(4'd0, 4'd0, 4'd15, 4'd15); early = 1; cyc(100);
    check(integ == 21'((32 << 15) + 700 - 1500), "ki 15/2^15 early: 100 steps take 1500 LSB");
    set_gains(4'd15, 4'd15, 4'd0, 4'd0); early = 0; do_load(6'd10); run = 1;
    set_gains(4'd15, 4'd15, 4'd1, 4'd15); cyc(1);
    check(integ == 21'((10 << 15) + 1), "ki 1/2^15: one LSB a step");
    run = 0;

    // ---- dithered sigma-delta: mean code equals the sum, at most a quarter step beyond the plain range
    foreach (dither_bases[b]) begin
      base = dither_bases[b];
      do_load(6'(base));
      set_gains(4'd0, 4'd0, 4'd1, 4'd6); run = 1; early = 0; cyc(17);   // base + 17/64, 4 * base + 1.0625 quarters
      set_gains(4'd0, 4'd0, 4'd0, 4'd0);
      sum = 0; lo = 256; hi = -1;
      for (j = 0; j < 1024; j++) begin
        cyc(); sum += dcode;
        if (int'(dcode) < lo) lo = dcode;
        if (int'(dcode) > hi) hi = dcode;
      end
      check(sum >= 4096 * base + 1088 - 2 && sum <= 4096 * base + 1088 + 2
            && hi <= 4 * base + 3 && lo >= 4 * base && hi > 4 * base + 1,
            $sformatf("dithered sigma-delta %0d + 17/64: sum %0d over 1024 cycles (expect %0d), codes %0.2f..%0.2f",
                      base, sum, 4096 * base + 1088, lo / 4.0, hi / 4.0));
    end

    // ---- dither breaks the idle runs of a small fraction (1/64 of a quarter step), where the
    // plain sigma-delta holds one code for 63 cycles in 64
    do_load(6'd31);
    set_gains(4'd0, 4'd0, 4'd1, 4'd8); run = 1; early = 0; cyc(1);    // 31 + 1/256
    set_gains(4'd0, 4'd0, 4'd0, 4'd0);
    cyc(1);
    sum = 0; changes_plain = 0; changes_dither = 0;
    last_plain = code; last_dither = dcode;
    for (j = 0; j < 1024; j++) begin
      cyc(); sum += dcode;
      changes_plain += code != last_plain;
      changes_dither += dcode != last_dither;
      last_plain = code; last_dither = dcode;
    end
    check(changes_plain == 32 && changes_dither >= 256,
          $sformatf("31 + 1/256: %0d code changes in 1024 cycles plain (expect 32), %0d dithered (expect >= 256)",
                    changes_plain, changes_dither));
    check(sum >= 1024 * 124 + 16 - 2 && sum <= 1024 * 124 + 16 + 2,
          $sformatf("dithered sigma-delta 31 + 1/256: sum %0d over 1024 cycles (expect %0d)", sum, 1024 * 124 + 16));
    run = 0;

    check(same_misses == 0, $sformatf("start state equal to a plain load: %0d cycles differ", same_misses));

    // ---- regs: reset values, write/read, read-only addresses, nsel_wr
    rd_is(0, 8'h10, "reset"); rd_is(1, 32, "reset"); rd_is(2, 32, "reset"); rd_is(3, 8'h60, "reset");
    rd_is(4, 8'h31, "reset"); rd_is(5, 8'h33, "reset"); rd_is(6, 8'h36, "reset"); rd_is(7, 8'h3D, "reset");
    rd_is(8, 8'h5A, "status"); rd_is(9, 17, "coarse"); rd_is(10, 9, "r"); rd_is(11, 40, "tn");
    rd_is(12, 21, "tp"); rd_is(13, 25, "bias bypass"); rd_is(14, 8'h70, "fine units a count"); rd_is(15, 63, "search ceiling");
    reg_addr = 0; reg_wdata = 8'h00; reg_we = 1; #0.1;
    check(nsel_wr == 1, "nsel_wr while a new N select is written");
    reg_wdata = 8'h10; #0.1; check(nsel_wr == 0, "no nsel_wr for the same N select");
    reg_we = 0;
    reg_addr = 0; reg_wdata = 8'h2D; reg_we = 1; @(posedge clk); #0.1; reg_we = 0;
    check(recal, "recalibrate: a pulse on the edge after the write");
    cyc(2);
    check(enable && !dcc_en && !recal && nsel == 2'd1 && skip_search, "address 0 fields, recalibrate cleared");
    rd_is(0, 8'h29, "address 0 (recalibrate reads 0)");
    wr(14, 8'h63); wr(15, 8'hF7);
    check(fine_per_count == 8'h63 && ceiling == 6'd55, "fine units a count and ceiling");
    rd_is(14, 8'h63, "fine units a count"); rd_is(15, 8'h37, "ceiling");
    wr(1, 8'hFF); wr(2, 8'h05); wr(3, 8'h72);
    check(coarse_preset == 63 && fine_preset == 5 && start_gear == 2 && n_gears == 7, "presets and gears");
    rd_is(1, 8'h3F, "coarse preset"); rd_is(3, 8'h72, "gears");
    wr(4, 8'h12); wr(5, 8'h34); wr(6, 8'h56); wr(7, 8'h78);
    check(kp_acq == 8'h12 && ki_acq == 8'h34 && kp_trk == 8'h56 && ki_trk == 8'h78, "gain registers");
    wr(8, 8'hFF); wr(9, 8'hFF);
    rd_is(8, 8'h5A, "read-only status"); rd_is(9, 17, "read-only coarse");

    // ---- reset again: everything back, nothing unknown
    rst_n = 0; #1;
    check(known({code, code_d, integ, therm}), "pi/thermometer known after a second reset");
    check(known({reg_rdata, enable, nsel, coarse_preset, fine_preset}) &&
          known({kp_acq, ki_acq, kp_trk, ki_trk}), "regs known after a second reset");
    check(code == 8'd128 && fine_preset == 32 && !enable, "second reset restores reset values");
    rd_is(0, 8'h10, "second reset");

    // ---- start state: the first load after reset takes it, a load after a decision the preset alone
    cyc(); rst_n = 1; cyc();
    preset = 6'd40; load = 1; cyc(2); load = 0;
    check(scode == 8'd161 && sinteg == START_INTEG && dut_start.acc == 13'h1234 && dut_start.dither_prev == 8'hA5
          && dut_start.lfsr == 16'hBEEF, "the first load after reset takes the start state");
    set_gains(4'd1, 4'd2, 4'd1, 4'd3); run = 1; cyc(); run = 0;
    check(dut_start.lfsr != 16'hBEEF && sinteg != START_INTEG, "the start state runs from its first decision");
    preset = 6'd20; load = 1; cyc(2); load = 0;
    check(scode == 8'd80 && sinteg == 21'(20 << 15) && dut_start.acc == 0 && dut_start.dither_prev == 0,
          "a load after a decision takes the preset with no fraction");

    $display("RESULT failures=%0d checks=%0d", failures, checks);
    $finish;
  end

  initial begin #200us; $display("FAIL timeout"); $display("RESULT failures=1 checks=0"); $finish; end
endmodule
