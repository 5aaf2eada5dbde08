// the reset values are integers, so a build can set them with plain -G options
// ngspice's Verilator shim reads port bits as (1 << i), so no port may be wider than 32 bits
// and the output word is split over four ports.
module iwadcc_cosim #(
  parameter int unsigned START_SKIP       = 1,
  parameter int unsigned RESET_CTRL        = 16,
  parameter int unsigned RESET_COARSE      = 32,
  parameter int unsigned RESET_FINE        = 32,
  parameter int unsigned RESET_GEARS       = 'h60,
  parameter int unsigned RESET_KP_ACQ      = 'h31,
  parameter int unsigned RESET_KI_ACQ      = 'h33,
  parameter int unsigned RESET_KP_TRK      = 'h36,
  parameter int unsigned RESET_KI_TRK      = 'h3D,
  parameter int unsigned RESET_BIAS_CYCLES = 25,
  parameter int unsigned START_STATE       = 0,
  parameter int unsigned START_INTEG       = RESET_FINE << 15,
  parameter int unsigned START_ACC         = 0,
  parameter int unsigned START_DITHER      = 0,
  parameter int unsigned START_LFSR        = 'hACE1,
  parameter int unsigned START_CODE        = RESET_FINE << 2,
  // TRACE prints the filter state at every clock edge, before the edge's update
  parameter int unsigned TRACE             = 0
) (
  input  logic [19:0] din,
  output logic [3:0]  dout3,
  output logic [30:0] dout2,
  output logic [31:0] dout1,
  output logic [31:0] dout0
);
  logic [98:0] dout;
  logic [7:0]  reg_rdata;
  logic        dcc_done;
  logic [1:0]  dcc_range;

  iwadcc_logic #(
    .START_SKIP(START_SKIP), .RESET_CTRL(6'(RESET_CTRL)), .RESET_COARSE(6'(RESET_COARSE)),
    .RESET_FINE(6'(RESET_FINE)), .RESET_GEARS(8'(RESET_GEARS)), .RESET_KP_ACQ(8'(RESET_KP_ACQ)),
    .RESET_KI_ACQ(8'(RESET_KI_ACQ)), .RESET_KP_TRK(8'(RESET_KP_TRK)), .RESET_KI_TRK(8'(RESET_KI_TRK)),
    .RESET_BIAS_CYCLES(8'(RESET_BIAS_CYCLES)), .START_STATE(START_STATE != 0),
    .START_INTEG(21'(START_INTEG)), .START_ACC(13'(START_ACC)), .START_DITHER(8'(START_DITHER)),
    .START_LFSR(16'(START_LFSR)), .START_CODE(8'(START_CODE))
  ) u_logic (
    .clk(din[0]), .rst_n(din[1]), .early(din[2]), .div(din[3]), .dec(din[4]),
    .both_high(din[5]), .reg_we(din[6]), .reg_addr(din[10:7]), .reg_wdata(din[18:11]), .tick(din[19]),
    .reg_rdata,
    .fine(dout[62:0]), .coarse(dout[68:63]), .div_rst_n(dout[69]), .nsel(dout[71:70]),
    .bias_en(dout[72]), .bias_fast(dout[73]), .tuner_en(dout[74]),
    .tn(dout[80:75]), .tp(dout[86:81]), .r(dout[91:87]), .swap(dout[92]),
    .cal_en(dout[93]), .lock(dout[94]), .tuner_range(dout[96:95]),
    .fine_quarter(dout[97]), .fine_half(dout[98]),
    .dcc_done, .dcc_range
  );

  assign {dout3, dout2, dout1, dout0} = dout;

  logic unused;
  assign unused = ^{reg_rdata, dcc_done, dcc_range};

  // filter trace: edge count, integrator, accumulator, code, LFSR, previous dither, early
  int unsigned edges = 0;
  always @(posedge din[0]) begin
    if (TRACE != 0)
      $display("pi_state %0d %0d %0d %0d %0d %0d %0d", edges, u_logic.u_pi.integ, u_logic.u_pi.acc,
               u_logic.u_pi.code, u_logic.u_pi.lfsr, u_logic.u_pi.dither_prev, din[2]);
    edges <= edges + 1;
  end
endmodule
