module iwadcc_logic #(
  parameter int unsigned START_SKIP       = 1,   // decisions ignored after div_rst_n release
  // register reset values; a testbench build sets them to start from its presets without writes
  parameter logic [5:0] RESET_CTRL        = 6'b0_10_000,
  parameter logic [5:0] RESET_COARSE      = 6'd32,
  parameter logic [5:0] RESET_FINE        = 6'd32,
  parameter logic [7:0] RESET_GEARS       = 8'h60,
  parameter logic [7:0] RESET_KP_ACQ      = 8'h31,
  parameter logic [7:0] RESET_KI_ACQ      = 8'h33,
  parameter logic [7:0] RESET_KP_TRK      = 8'h36,
  parameter logic [7:0] RESET_KI_TRK      = 8'h3D,
  parameter logic [7:0] RESET_BIAS_CYCLES = 8'd25,
  parameter logic [7:0] RESET_FINE_PER_COUNT = 8'h70,  // 14, near the fast corner's need
  parameter logic [5:0] RESET_CEILING     = 6'd63,
  parameter int          RUN_LIMIT        = 9,   // 2D+3 for a loop latency D of 3 cycles
  // filter state for a start from presets (see pi_filter); a testbench build sets them
  parameter bit          START_STATE      = 1'b0,
  parameter logic [20:0] START_INTEG      = 21'(RESET_FINE) << 15,
  parameter logic [12:0] START_ACC        = '0,
  parameter logic [7:0]  START_DITHER     = '0,
  parameter logic [15:0] START_LFSR       = 16'hACE1,
  parameter logic [7:0]  START_CODE       = {RESET_FINE, 2'b00}
) (
  input  logic        clk,
  input  logic        rst_n,
  // from the analog blocks
  input  logic        early,       // bbpd: 1 = divider edge early, slow down
  input  logic        div,         // divided clock, counted for the search and loss of lock
  input  logic        dec,         // dcc comparator, 1 = even capacitor above odd
  input  logic        both_high,   // dcc detector level AND, latched on the comparator edge
  input  logic        tick,        // dcc comparator, flips on every comparator clock
  // register port
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_we,
  output logic [7:0]  reg_rdata,
  // DCO, divider, bias
  output logic [62:0] fine,        // thermometer, line i high when the whole code > i
  output logic        fine_half,   // half-unit cell, the code's first fraction bit
  output logic        fine_quarter,// quarter-unit cell, the code's second fraction bit
  output logic [5:0]  coarse,
  output logic        div_rst_n,
  output logic [1:0]  nsel,        // 0: /11, 1: /12, 2: /13
  output logic        bias_en,
  output logic        bias_fast,
  // corrector
  output logic        tuner_en,
  output logic [5:0]  tn,
  output logic [5:0]  tp,
  output logic [4:0]  r,
  output logic        swap,
  output logic        cal_en,
  output logic [1:0]  tuner_range, // {p legs, n legs} at their wide setting
  // status
  output logic        lock,
  output logic        dcc_done,
  output logic [1:0]  dcc_range    // {duty too high, duty too low}
);
  // reset: asynchronous assertion, synchronous release
  logic [1:0] rst_sync;
  logic       rst_ni;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  assign rst_ni = rst_sync[1];

  // registers
  logic       enable, dcc_en, recal, skip_search, nsel_wr;
  logic [5:0] coarse_preset, fine_preset;
  logic [3:0] start_gear, n_gears;
  logic [7:0] kp_acq, ki_acq, kp_trk, ki_trk, bias_cycles, status, fine_per_count;
  logic [5:0] ceiling;
  logic       bias_wr;
  logic       lol, search_done, cal_done, duty_low, duty_high;

  assign status = {2'b00, duty_high, duty_low, cal_done, search_done, lol, lock};

  regs #(
    .RESET_CTRL(RESET_CTRL), .RESET_COARSE(RESET_COARSE), .RESET_FINE(RESET_FINE),
    .RESET_GEARS(RESET_GEARS), .RESET_KP_ACQ(RESET_KP_ACQ), .RESET_KI_ACQ(RESET_KI_ACQ),
    .RESET_KP_TRK(RESET_KP_TRK), .RESET_KI_TRK(RESET_KI_TRK), .RESET_BIAS_CYCLES(RESET_BIAS_CYCLES),
    .RESET_FINE_PER_COUNT(RESET_FINE_PER_COUNT), .RESET_CEILING(RESET_CEILING)
  ) u_regs (
    .clk, .rst_n(rst_ni), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .enable, .dcc_en, .recal, .nsel, .skip_search, .nsel_wr,
    .coarse_preset, .fine_preset, .start_gear, .n_gears,
    .kp_acq, .ki_acq, .kp_trk, .ki_trk, .bias_cycles, .bias_wr, .fine_per_count, .ceiling,
    .status, .coarse, .r, .tn, .tp
  );

  // div edges counted on the falling reference edge
  localparam int CW = 11;
  logic [CW-1:0] count;
  div_count #(.CW(CW)) u_count (.clk, .rst_n(rst_ni), .div, .count);

  // sequencer
  logic        pi_load, pi_run;
  logic [5:0]  pi_preset;
  logic [7:0]  fine_code, fine_code_d;
  logic [3:0]  kp_m, kp_s, ki_m, ki_s, gear;
  logic [20:0] integ;

  seq #(
    .START_SKIP(START_SKIP), .RESET_COARSE(RESET_COARSE), .RESET_GEARS(RESET_GEARS),
    .RESET_BIAS_CYCLES(RESET_BIAS_CYCLES), .RUN_LIMIT(RUN_LIMIT), .CW(CW)
  ) u_seq (
    .clk, .rst_n(rst_ni), .enable, .skip_search, .nsel_wr,
    .coarse_preset, .fine_preset, .start_gear, .n_gears, .kp_acq, .ki_acq, .kp_trk, .ki_trk,
    .bias_cycles, .bias_wr, .ceiling, .fine_per_count, .dcc_en, .recal,
    .early, .dec, .both_high, .tick, .count, .fine_level(integ[20:15]),
    .pi_load, .pi_run, .pi_preset, .kp_m, .kp_s, .ki_m, .ki_s, .gear,
    .coarse, .div_rst_n, .bias_en, .bias_fast, .tuner_en, .tn, .tp, .r, .swap, .cal_en,
    .tuner_range, .lock, .lol, .search_done, .cal_done, .duty_low, .duty_high
  );

  // PI filter, the registered fine thermometer and the two sub-unit lines
  logic [62:0] fine_d;

  pi_filter #(
    .RST_CODE(RESET_FINE), .START_STATE(START_STATE), .START_INTEG(START_INTEG), .START_ACC(START_ACC),
    .START_DITHER(START_DITHER), .START_LFSR(START_LFSR), .START_CODE(START_CODE)
  ) u_pi (
    .clk, .rst_n(rst_ni), .load(pi_load), .run(pi_run), .early,
    .preset(pi_preset), .kp_m, .kp_s, .ki_m, .ki_s,
    .code(fine_code), .code_d(fine_code_d), .integ
  );

  thermometer u_therm (.code(fine_code_d[7:2]), .therm(fine_d));

  always_ff @(posedge clk or negedge rst_ni)
    if (!rst_ni) begin
      fine         <= (63'd1 << RESET_FINE) - 63'd1;
      fine_half    <= 1'b0;
      fine_quarter <= 1'b0;
    end else begin
      fine         <= fine_d;
      fine_half    <= fine_code_d[1];
      fine_quarter <= fine_code_d[0];
    end

  assign dcc_done  = cal_done;
  assign dcc_range = {duty_high, duty_low};

  logic unused;
  assign unused = ^{gear, fine_code, integ[14:0]};
endmodule
