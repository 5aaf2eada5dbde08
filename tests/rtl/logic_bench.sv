module logic_bench (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        div,
  input  logic        dec,
  input  logic        both_high,
  input  logic        tick,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  output logic [62:0] fine,
  output logic        fine_half,
  output logic        fine_quarter,
  output logic [5:0]  coarse,
  output logic        div_rst_n,
  output logic [1:0]  nsel,
  output logic        bias_en,
  output logic        bias_fast,
  output logic        tuner_en,
  output logic [5:0]  tn,
  output logic [5:0]  tp,
  output logic [4:0]  r,
  output logic        swap,
  output logic        cal_en,
  output logic [1:0]  tuner_range,
  output logic        lock,
  output logic        dcc_done,
  output logic [1:0]  dcc_range,
  // inner state
  output logic [3:0]  gear,
  output logic [3:0]  last_gear,
  output logic [20:0] integ,
  output logic [2:0]  state,
  output logic        lol,
  output logic        search_done,
  output logic        cal_busy,
  output logic [3:0]  kp_exponent,
  output logic [3:0]  ki_exponent
);
  iwadcc_logic dut (.*);

  assign gear        = dut.u_seq.gear;
  assign last_gear   = dut.u_seq.last_gear;
  assign integ       = dut.integ;
  assign state       = dut.u_seq.state;
  assign lol         = dut.lol;
  assign search_done = dut.search_done;
  assign cal_busy    = dut.u_seq.cal_busy;
  assign kp_exponent    = dut.kp_s;
  assign ki_exponent    = dut.ki_s;
endmodule
