// Prints the PI filter's inputs and outputs every cycle for the Python mirror in iwadcc.linear.
`timescale 1ns/1ps
module tb_pi_trace;
  logic clk = 0, rst_n = 1;
  always #2 clk = ~clk;

  logic        load = 0, run = 0, early = 0;
  logic [5:0]  preset = 6'd32;
  logic [3:0]  kp_m, kp_s, ki_m, ki_s;
  logic [7:0]  code, code_d;
  logic [20:0] integ;
  pi_filter dut (.*);

  // gain sets: tracking-like, an odd mantissa at shift 15, and acquisition gains that reach the rails
  logic [7:0] kp_set [4] = '{8'hD8, 8'h7F, 8'h40, 8'hF5};
  logic [7:0] ki_set [4] = '{8'hDF, 8'h7F, 8'h42, 8'hFC};
  int seed = 7, bias;

  initial begin
    #0.5 rst_n = 0;
    #0.5 rst_n = 1;
    for (int set = 0; set < 4; set++) begin
      {kp_m, kp_s} = kp_set[set];
      {ki_m, ki_s} = ki_set[set];
      bias = set == 2 ? 80 : 50;
      for (int k = 0; k < 600; k++) begin
        @(negedge clk);
        load   = k == 0 || (k == 300 && set == 3);
        preset = 6'(($unsigned($random(seed)) % 64));
        run    = ($unsigned($random(seed)) % 16) != 0;
        early  = ($unsigned($random(seed)) % 100) < bias + (set == 2 && k > 300 ? -70 : 0);
        @(posedge clk);
        #0.1 $display("trace %0d %0d %0d %0d %02x %02x %0d %0d", load, run, early, preset,
                      {kp_m, kp_s}, {ki_m, ki_s}, code, integ);
      end
    end
    $finish;
  end
endmodule
