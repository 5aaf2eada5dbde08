// iwadcc_cosim: d_cosim wrapper (Verilator via vlnggen). One input vector;
// the output is one 95-bit word split over three ports of at most 32 bits,
// since ngspice's verilator_shim.cpp addresses port bits with (1 << i) and
// so cannot carry ports wider than 32 bits. Port order in the d_cosim
// instance: din[18] first ... din[0] last; then dout2 (dout[94:64]), dout1
// (dout[63:32]), dout0 (dout[31:0]), each msb first, i.e. dout[94] ... dout[0].
// See rtl/README.md for the bit map.
module iwadcc_cosim #(
  parameter int unsigned START_SKIP       = 1
) (
  input  logic [18:0] din,
  output logic [30:0] dout2,
  output logic [31:0] dout1,
  output logic [31:0] dout0
);
  logic [94:0] dout;
  logic [7:0]  reg_rdata;
  logic        dcc_done;
  logic [1:0]  dcc_range;

  iwadcc_logic #(.START_SKIP(START_SKIP)) u_logic (
    .clk(din[0]), .rst_n(din[1]), .early(din[2]), .div(din[3]), .dec(din[4]),
    .both_high(din[5]), .reg_we(din[6]), .reg_addr(din[10:7]), .reg_wdata(din[18:11]),
    .reg_rdata,
    .fine(dout[62:0]), .coarse(dout[68:63]), .div_rst_n(dout[69]), .nsel(dout[71:70]),
    .bias_en(dout[72]), .bias_fast(dout[73]), .tuner_en(dout[74]),
    .tn(dout[80:75]), .tp(dout[86:81]), .r(dout[91:87]), .swap(dout[92]),
    .cal_en(dout[93]), .lock(dout[94]),
    .dcc_done, .dcc_range
  );

  assign {dout2, dout1, dout0} = dout;

  logic unused;
  assign unused = ^{reg_rdata, dcc_done, dcc_range};
endmodule
