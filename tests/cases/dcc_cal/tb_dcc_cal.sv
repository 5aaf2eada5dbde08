`timescale 1ps/1ps
// dcc_cal against a behavioural tuner, detector and comparator
module tb_dcc_cal;
  logic       clk = 1'b0, rst_n = 1'b0, start = 1'b0, abort = 1'b0;
  logic       dec = 1'b0, both_high = 1'b0, tick = 1'b0;
  logic [4:0] r;
  logic [5:0] tn, tp;
  logic [1:0] tuner_range;
  logic       swap, cal_en, busy, done, duty_low, duty_high;

  dcc_cal dut (.*);

  always #2000 clk = !clk;

  // plant: duty step per code, range legs worth about 64 codes, offset in duty units
  real duty_in, offset;
  real step_n = 0.0020, step_p = 0.0022;
  real leg_n = 65.0, leg_p = 62.5;
  int  r_threshold;
  // the clock stops beyond these output duties, or everywhere with no_clock; tick_tied holds tick low
  real stop_low = 0.0, stop_high = 1.0;
  bit  no_clock = 1'b0, tick_tied = 1'b0;
  int  failures = 0, checks = 0;
  int  cycle = 0, started_at = 0, sar_done_at = 0;

  // a side's leg B is on with its range line and the other side's top bit, which then drives no fine leg
  function automatic real duty_out();
    int n_fine, p_fine, n_legs, p_legs;
    n_fine = tuner_range[1] ? tn % 32 : tn;
    p_fine = tuner_range[0] ? tp % 32 : tp;
    n_legs = tuner_range[0] ? 1 + tp[5] : 0;
    p_legs = tuner_range[1] ? 1 + tn[5] : 0;
    return duty_in + (n_fine + leg_n * n_legs) * step_n - (p_fine + leg_p * p_legs) * step_p;
  endfunction

  // the comparator fires once as cal_en rises, on the strobe left high while it was low
  always @(posedge cal_en) if (!tick_tied) tick <= !tick;
  always @(negedge cal_en) tick <= 1'b0;

  // the window of each cycle decides half a period after the edge that set the codes, if the clock runs
  always @(posedge clk) begin
    cycle <= cycle + 1;
    #1000;
    if (cal_en && !no_clock && duty_out() > stop_low && duty_out() < stop_high) begin
      real even_minus_odd;
      even_minus_odd = swap ? 1.0 - 2.0 * duty_out() : 2.0 * duty_out() - 1.0;
      dec <= even_minus_odd + 2.0 * offset > 0.0;
      both_high <= r >= r_threshold;
      if (!tick_tied) tick <= !tick;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic calibrate(input real duty, input real detector_offset, input int threshold,
                           output int cycles);
    duty_in = duty;
    offset = detector_offset;
    r_threshold = threshold;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    started_at = cycle;
    cycles = 0;
    while (!done && cycles < 100) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic in_range_case(input real duty, input real detector_offset);
    int cycles;
    real step, error;
    calibrate(duty, detector_offset, 9, cycles);
    step = tn != 0 || tuner_range[0] ? step_n : step_p;
    error = duty_out() - 0.5;
    $display("case duty=%0.3f offset=%0.3f tn=%0d tp=%0d range=%b r=%0d cycles=%0d error=%0.4f",
             duty, detector_offset, tn, tp, tuner_range, r, cycles, error);
    check(done && !busy && !cal_en, "done with the clock gated off");
    check(!duty_low && !duty_high, "no flag in range");
    check(error <= 1.6 * step && error >= -1.6 * step, "within one and a half steps of 50%");
    check(cycles <= 1 + 5 + 40, "cycle budget");
    check(r == 9, "resistance code is the least that sets both_high");
  endtask

  // one search clipped at the top of its side and the other inside: the flag of that side alone
  task automatic clipped_case(input real duty, input real detector_offset, input bit want_low);
    int cycles;
    calibrate(duty, detector_offset, 9, cycles);
    $display("case clipped duty=%0.3f offset=%0.3f tn=%0d tp=%0d range=%b flags low %0d high %0d",
             duty, detector_offset, tn, tp, tuner_range, duty_low, duty_high);
    check(done && !cal_en, "clipped case done");
    check(want_low ? duty_low && !duty_high : duty_high && !duty_low, "one clipped search raises its side's flag");
  endtask

  initial begin
    int cycles;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    in_range_case(0.50, 0.0);
    in_range_case(0.53, 0.0);
    in_range_case(0.47, 0.0);
    in_range_case(0.60, 0.0);
    in_range_case(0.40, 0.0);
    in_range_case(0.60, 0.03);
    in_range_case(0.60, -0.03);
    in_range_case(0.40, 0.03);
    in_range_case(0.40, -0.03);
    in_range_case(0.505, 0.02);
    in_range_case(0.495, -0.02);
    in_range_case(0.512, 0.0);
    in_range_case(0.62, 0.05);
    in_range_case(0.38, -0.05);
    in_range_case(0.70, 0.02);
    in_range_case(0.52, 0.09);

    in_range_case(0.26, 0.0);
    in_range_case(0.75, 0.0);
    in_range_case(0.28, 0.03);
    // inside the top's eight codes with both legs, where the trials above the top repeat it
    in_range_case(0.235, 0.0);
    in_range_case(0.78, 0.0);

    // beyond the whole scale at both ends
    calibrate(0.08, 0.01, 9, cycles);
    check(done && duty_low && !duty_high, "duty too low flagged");
    check(tn == 7 && tp == 32 && tuner_range == 2'b01, "low input leaves the N legs at full scale");
    calibrate(0.95, -0.01, 9, cycles);
    check(done && duty_high && !duty_low, "duty too high flagged");
    check(tp == 7 && tn == 32 && tuner_range == 2'b10, "high input leaves the P legs at full scale");

    // one search clipped on each side: 0.24 and 0.775 need code 128, and the offset moves one search past 135
    clipped_case(0.24, 0.03, 1'b1);
    clipped_case(0.24, -0.03, 1'b1);
    clipped_case(0.775, 0.03, 1'b0);
    clipped_case(0.775, -0.03, 1'b0);

    // searches crossing 17.5 and 23.5 codes up the N side average to a tie at 20.5, which goes to 20
    calibrate(0.459, 0.006, 9, cycles);
    $display("case tie: tn=%0d tp=%0d range=%b", tn, tp, tuner_range);
    check(tn == 20 && tp == 0 && tuner_range == 2'b00, "a half-code tie goes to the even code");
    calibrate(0.457, 0.006, 9, cycles);
    $display("case tie: tn=%0d tp=%0d range=%b", tn, tp, tuner_range);
    check(tn == 22 && tp == 0 && tuner_range == 2'b00, "a half-code tie goes to the even code above");

    // a new start clears the flags
    in_range_case(0.45, 0.0);

    // no clock at all: both flags within the SAR's first read, codes cleared, clock gate off
    no_clock = 1'b1;
    calibrate(0.50, 0.0, 9, cycles);
    $display("case no clock: flags low %0d high %0d in %0d cycles", duty_low, duty_high, cycles);
    check(done && duty_low && duty_high && !busy && !cal_en, "stopped clock flagged both ways");
    check(tn == 63 && tp == 32 && tuner_range == 2'b01, "stopped clock parks the tuner on every N leg");
    check(cycles <= 4, "stopped clock ends at the first read");
    no_clock = 1'b0;
    in_range_case(0.50, 0.0);

    // a clock that stops under trial codes that overshoot is read as flipped, so the search still lands
    stop_low = 0.48;
    stop_high = 0.60;
    in_range_case(0.58, 0.0);
    stop_low = 0.30;
    stop_high = 0.505;
    in_range_case(0.38, 0.0);
    stop_low = 0.0;
    stop_high = 1.0;

    // a tick held low never arms the check
    tick_tied = 1'b1;
    in_range_case(0.56, 0.0);
    tick_tied = 1'b0;

    // abort in the middle of a search
    duty_in = 0.55;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    repeat (12) @(negedge clk);
    check(busy && cal_en, "busy in the search");
    abort = 1'b1;
    @(negedge clk);
    check(!busy && !cal_en && !done, "abort stops at the next edge");
    check(tn == 0 && tp == 0 && tuner_range == 2'b00, "abort clears the codes");
    abort = 1'b0;
    repeat (3) @(negedge clk);
    check(!busy && !cal_en, "abort leaves it idle");

    // resistance SAR at both ends
    calibrate(0.50, 0.0, 0, cycles);
    check(r == 1, "both_high at every code ends one finger up");
    calibrate(0.50, 0.0, 40, cycles);
    check(r == 31, "both_high never set ends at full scale");

    $display("RESULT failures=%0d checks=%0d", failures, checks);
    $finish;
  end
endmodule
