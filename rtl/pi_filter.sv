// early = 1 lowers the code. code_d is the next value of code, so a caller can register a
// decode of it without a cycle of latency.
module pi_filter #(
  parameter logic [5:0] RST_CODE = 6'd32  // code and integrator at reset (fine preset reset value)
) (
  input  logic       clk,
  input  logic       rst_n,     // asynchronous assertion, released synchronously upstream
  input  logic       load,      // integrator <= preset, code <= preset, accumulator cleared
  input  logic       run,       // one decision per cycle while high (load has priority)
  input  logic       early,
  input  logic [5:0] preset,
  input  logic [3:0] kp_m,
  input  logic [3:0] kp_s,
  input  logic [3:0] ki_m,
  input  logic [3:0] ki_s,
  output logic [5:0] code,      // registered fine code
  output logic [5:0] code_d,    // next value of code
  output logic [19:0] integ     // integrator, Q6.14
);
  localparam int FB = 14;                    // fractional bits
  localparam int W  = 6 + FB;                // 20
  localparam logic [W:0] MAXV = (1 << W) - 1; // 63.99994

  // mantissa * 2^-shift in Q.14, at most 15 units (18 bits)
  logic [17:0] kp_q, ki_q;
  assign kp_q = {kp_m, {FB{1'b0}}} >> kp_s;
  assign ki_q = {ki_m, {FB{1'b0}}} >> ki_s;

  // integrator step, saturating; one spare bit on each side as sign/overflow
  logic signed [W+1:0] i_ext, i_sum, p_sum;
  logic        [W-1:0] integ_d, sum_c;
  assign i_ext = $signed({2'b00, integ});
  assign i_sum = early ? i_ext - $signed({4'b0000, ki_q})
                       : i_ext + $signed({4'b0000, ki_q});
  assign integ_d = (i_sum < 0)                          ? '0
                 : (i_sum > $signed({1'b0, MAXV})) ? MAXV[W-1:0]
                 :                                   i_sum[W-1:0];

  // proportional term on the new integrator value, clamped to the bank
  assign p_sum = early ? $signed({2'b00, integ_d}) - $signed({4'b0000, kp_q})
                       : $signed({2'b00, integ_d}) + $signed({4'b0000, kp_q});
  assign sum_c = (p_sum < 0)                          ? '0
               : (p_sum > $signed({1'b0, MAXV})) ? MAXV[W-1:0]
               :                                   p_sum[W-1:0];

  // first-order sigma-delta
  logic [FB-1:0] acc, acc_d;
  logic [FB:0]   acc_sum;
  logic [6:0]    code_w;
  assign acc_sum = {1'b0, acc} + {1'b0, sum_c[FB-1:0]};
  assign code_w  = {1'b0, sum_c[W-1:FB]} + {6'd0, acc_sum[FB]};

  logic [5:0] code_sd;
  assign code_sd = code_w[6] ? 6'd63 : code_w[5:0];   // a 64th unit is clamped
  assign code_d  = load ? preset : run ? code_sd          : code;
  assign acc_d   = load ? '0     : run ? acc_sum[FB-1:0]  : acc;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ <= {RST_CODE, {FB{1'b0}}};
      acc   <= '0;
      code  <= RST_CODE;
    end else begin
      if (load)     integ <= {preset, {FB{1'b0}}};
      else if (run) integ <= integ_d;
      acc  <= acc_d;
      code <= code_d;
    end
  end
endmodule
