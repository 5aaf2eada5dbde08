// ngspice's Verilator shim reorders named ports, so the calibration sees one input and one output vector
module dcc_cosim (
  input  logic [6:0]  din,
  output logic [24:0] dout
);
  dcc_cal u_cal (
    .clk(din[0]), .rst_n(din[1]), .start(din[2]), .abort(din[3]), .dec(din[4]), .both_high(din[5]),
    .tick(din[6]),
    .r(dout[4:0]), .tn(dout[10:5]), .tp(dout[16:11]), .tuner_range(dout[18:17]), .swap(dout[19]),
    .cal_en(dout[20]), .busy(dout[21]), .done(dout[22]), .duty_low(dout[23]), .duty_high(dout[24])
  );
endmodule
