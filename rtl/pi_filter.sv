// early = 1 lowers the code. code is in quarter units (Q6.2): its whole units go to the
// thermometer bank and its two fraction bits to the half and quarter sub-unit cells. code_d is
// the next value of code, so a caller can register a decode of it without a cycle of latency.
//
// A start from presets can take the whole filter state from START_*: until the first decision
// after reset, a load sets the integrator, accumulator, code and previous dither to them, and reset
// sets the LFSR. Later loads (band steps, a return to idle) take the preset with no fraction.
module pi_filter #(
  parameter logic [5:0]  RST_CODE     = 6'd32,   // code and integrator at reset (fine preset reset value)
  parameter bit          DITHER       = 1'b1,
  parameter bit          START_STATE  = 1'b0,
  parameter logic [20:0] START_INTEG  = 21'(RST_CODE) << 15,
  parameter logic [12:0] START_ACC    = '0,
  parameter logic [7:0]  START_DITHER = '0,
  parameter logic [15:0] START_LFSR   = 16'hACE1,
  parameter logic [7:0]  START_CODE   = {RST_CODE, 2'b00}
) (
  input  logic        clk,
  input  logic        rst_n,     // asynchronous assertion, released synchronously upstream
  input  logic        load,      // integrator <= preset, code <= preset, accumulator cleared
  input  logic        run,       // one decision per cycle while high (load has priority)
  input  logic        early,
  input  logic [5:0]  preset,
  input  logic [3:0]  kp_m,
  input  logic [3:0]  kp_s,
  input  logic [3:0]  ki_m,
  input  logic [3:0]  ki_s,
  output logic [7:0]  code,      // registered fine code, Q6.2
  output logic [7:0]  code_d,    // next value of code
  output logic [20:0] integ      // integrator, Q6.15
);
  // 15 fractional bits, so every register gain (shift up to 15) is held exactly; the sigma-delta
  // quantizes to QB of them, a quarter unit, and carries the FB - QB below
  localparam int FB = 15;
  localparam int QB = 2;
  localparam int AB = FB - QB;
  localparam int W  = 6 + FB;
  localparam logic [W:0] MAXV = (1 << W) - 1;

  // gains in Q.15, at most 15 units
  logic [FB+3:0] kp_q, ki_q;
  assign kp_q = {kp_m, {FB{1'b0}}} >> kp_s;
  assign ki_q = {ki_m, {FB{1'b0}}} >> ki_s;

  // saturating integrator
  logic signed [W+1:0] i_ext, i_sum, p_sum;
  logic        [W-1:0] integ_d, sum_c;
  assign i_ext = $signed({2'b00, integ});
  assign i_sum = early ? i_ext - $signed({3'b000, ki_q})
                       : i_ext + $signed({3'b000, ki_q});
  assign integ_d = (i_sum < 0)                     ? '0
                 : (i_sum > $signed({1'b0, MAXV})) ? MAXV[W-1:0]
                 :                                   i_sum[W-1:0];

  // proportional term on the new integrator value, clamped to the bank
  assign p_sum = early ? $signed({2'b00, integ_d}) - $signed({3'b000, kp_q})
                       : $signed({2'b00, integ_d}) + $signed({3'b000, kp_q});
  assign sum_c = (p_sum < 0)                     ? '0
               : (p_sum > $signed({1'b0, MAXV})) ? MAXV[W-1:0]
               :                                   p_sum[W-1:0];

  // dither source, eight LFSR steps a cycle so successive values are not shifted copies
  function automatic logic [15:0] lfsr_step8(input logic [15:0] value);
    logic [15:0] v;
    v = value;
    for (int i = 0; i < 8; i++) v = {v[14:0], v[15] ^ v[13] ^ v[12] ^ v[10]};
    return v;
  endfunction

  logic [15:0] lfsr, lfsr_next;
  assign lfsr_next = lfsr_step8(lfsr);
  logic [7:0]  dither, dither_prev;
  assign dither = DITHER ? lfsr[7:0] : 8'd0;

  // First-order sigma-delta to a quarter unit, with first-difference dither of up to one
  // quarter-unit step (so the output can leave base..base+1 step by a step). The dither breaks the
  // long idle runs of small fractions, which would otherwise stall the lock detector, and its sum
  // telescopes, so the mean code is unchanged.
  logic [AB-1:0]        acc, acc_d;
  logic signed [AB+2:0] acc_sum;
  logic signed [10:0]   code_w;
  logic [7:0]           code_sd;
  assign acc_sum = $signed({3'b000, acc}) + $signed({3'b000, sum_c[AB-1:0]})
                 + $signed({3'b000, dither, {(AB-8){1'b0}}})
                 - $signed({3'b000, dither_prev, {(AB-8){1'b0}}});
  assign code_w  = $signed({3'b000, sum_c[W-1:AB]}) + $signed({{8{acc_sum[AB+2]}}, acc_sum[AB+2:AB]});
  assign code_sd = (code_w < 0) ? 8'd0 : (code_w > 255) ? 8'd255 : code_w[7:0];

  // start state, held until the first decision
  logic fresh, start;
  assign start = START_STATE && fresh;

  assign code_d = load ? (start ? START_CODE : {preset, 2'b00}) : run ? code_sd : code;
  assign acc_d  = load ? (start ? START_ACC : '0) : run ? acc_sum[AB-1:0] : acc;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      integ       <= {RST_CODE, {FB{1'b0}}};
      acc         <= '0;
      code        <= {RST_CODE, 2'b00};
      lfsr        <= START_STATE ? START_LFSR : 16'hACE1;
      dither_prev <= '0;
      fresh       <= 1'b1;
    end else begin
      if (load)     integ <= start ? START_INTEG : {preset, {FB{1'b0}}};
      else if (run) integ <= integ_d;
      acc  <= acc_d;
      code <= code_d;
      if (run && !load) fresh <= 1'b0;
      if (load) dither_prev <= start ? START_DITHER : '0;
      else if (run) begin
        dither_prev <= dither;
        lfsr        <= lfsr_next;
      end
    end
  end
endmodule
