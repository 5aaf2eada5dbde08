// Duty-cycle calibration after the duty-cycle calibration paper (automated reference clock duty
// cycle calibration for low-power dual-edge RF sampling), Section III.B, with the two searches
// chopped by swap and averaged at the end.
//
// dec is read as "even capacitor above odd". With swap high the pulse generator makes the even pulses
// from the low clock phase, so the duty sense of dec is inverted here, from the swap state of the window
// it decided.
//
// tick flips on every comparator clock. The window and strobe are retimed to clk_out, so a window whose
// tick did not flip saw no running clock and made no decision. With no correction applied (the resistance
// SAR and each search's sign) that ends the calibration at once with both flags raised. Under a trial
// code it is read as the clock stopped on the far side of 50%, as if the trial had flipped the duty.
module dcc_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  // abort is a C library name; Verilator renames it in its C++ model, which is harmless
  /* verilator lint_off SYMRSVDWORD */
  input  logic       abort,
  /* verilator lint_on SYMRSVDWORD */
  input  logic       dec,
  input  logic       both_high,
  // the comparator fires once as cal_en rises, so tick is high at the warm edge when the clock is stopped
  // and at the first read otherwise; tied low (a corrector model without the comparator) it never arms
  input  logic       tick = 1'b0,
  output logic [4:0] r,
  output logic [5:0] tn,
  output logic [5:0] tp,
  output logic [1:0] tuner_range,
  output logic       swap,
  output logic       cal_en,
  output logic       busy,
  output logic       done,
  output logic       duty_low,
  output logic       duty_high
);
  typedef enum logic [1:0] {S_IDLE, S_WARM, S_SAR, S_DUTY} state_t;
  state_t state;

  logic [2:0] sar_bit;
  logic [4:0] step;

  // clock check
  logic tick_last, armed, missed, stopped;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      tick_last <= 1'b0;
      armed     <= 1'b0;
    end else begin
      tick_last <= tick;
      armed     <= busy && (armed || tick);
    end
  assign missed = armed && tick == tick_last;

  // per search: 0 with swap low, 1 with swap high
  logic [1:0] side_p;
  logic [7:0] code [2];

  // Each search takes its sign, then a scale of 136 codes a side: 64 fine codes with no range leg, 64 with leg A
  // (from 64), and fine codes 0 to 7 with legs A and B (from 128). The ranges are tried upward, leg A first and
  // leg B only once A is kept, because a window after a stopped clock decided wrongly (corrector bench, ss, seeds
  // 1 and 4 at 40%). A search that keeps no leg spends its leg B window on its own code. Six fine bits follow.
  // With leg B the scale ends at 135, because with both legs fine codes from 24 (P side) and 32 (N side) park
  // clk_out at ss with a 50% tap (dcc_tuner cell bench). A trial above the top is made at the top, so those
  // windows repeat it.
  localparam int         STAGES    = 9;
  localparam logic [4:0] LAST_STEP = 5'(2 * STAGES);
  localparam logic [7:0] TOP       = 8'd135;
  // a stopped clock parks the tuner past the top, on every N leg (A, B and fine 63), which holds clk_out high
  // most firmly; no search applies it
  localparam logic [7:0] PARK      = 8'd191;

  function automatic logic [7:0] stage_trial(input logic [7:0] kept, input logic [3:0] stage);
    logic [7:0] raised;
    raised = kept | 8'(6'd32 >> (stage - 4'd3));
    if (stage == 4'd0)      return 8'd0;
    else if (stage == 4'd1) return 8'd64;
    else if (stage == 4'd2) return kept[6] ? 8'd128 : kept;
    else                    return raised > TOP ? TOP : raised;
  endfunction

  // {tuner_range, tp, tn} of a code on one side; leg B is selected by the side's range line with the other
  // side's top bit, a pair that is never driven otherwise
  function automatic logic [13:0] tuner_lines(input logic p_side, input logic [7:0] size);
    logic [5:0] near, far;
    logic       leg;
    near = size[5:0];
    far  = size[7] ? 6'd32 : 6'd0;
    leg  = size[7] | size[6];
    return p_side ? {leg, 1'b0, near, far} : {1'b0, leg, far, near};
  endfunction

  // the decision read on this edge belongs to the window of the previous edge
  logic       read_search;
  logic [3:0] read_stage;
  logic       high_now;
  logic [7:0] read_trial;
  assign read_search = step[0] ^ 1'b1;
  assign read_stage  = 4'(({1'b0, step} - 6'd1) >> 1);
  assign high_now    = missed ? !side_p[read_search] : dec ^ swap;
  assign read_trial  = stage_trial(code[read_search], read_stage);

  logic       next_search;
  logic [3:0] next_stage;
  logic [7:0] trial;
  assign next_search = step[0];
  assign next_stage  = step[4:1];
  assign trial       = stage_trial(code[next_search], next_stage);

  assign stopped = missed && (state == S_SAR || (state == S_DUTY && step != 5'd0 && read_stage == 4'd0));

  // the last decision of search b is read on the edge that ends the calibration
  logic [7:0] end_a, end_b;
  assign end_a = code[0];
  assign end_b = high_now == side_p[1] ? read_trial : code[1];

  // each search crossed between m and m + 1 on its own side: positions in half codes
  logic signed [9:0]  pos_a, pos_b;
  logic signed [10:0] pos_sum, quotient, average, size;
  logic        [1:0]  remainder;
  logic        [7:0]  magnitude;
  assign pos_a     = side_p[0] ? -10'sd1 - 10'(signed'({1'b0, end_a, 1'b0})) : 10'sd1 + 10'(signed'({1'b0, end_a, 1'b0}));
  assign pos_b     = side_p[1] ? -10'sd1 - 10'(signed'({1'b0, end_b, 1'b0})) : 10'sd1 + 10'(signed'({1'b0, end_b, 1'b0}));
  assign pos_sum   = 11'(pos_a) + 11'(pos_b);
  // a quarter of the sum, with a half-code tie sent to the even code so that ties lean neither way
  assign quotient  = pos_sum >>> 2;
  assign remainder = pos_sum[1:0];
  assign average   = remainder > 2'd2 || (remainder == 2'd2 && quotient[0]) ? quotient + 11'sd1 : quotient;
  assign size      = average < 0 ? -average : average;
  assign magnitude = size > 11'(TOP) ? TOP : size[7:0];

  // a search that ends at the top of its side's scale leaves the average short, so either one flags
  logic top_a, top_b;
  assign top_a = end_a == TOP;
  assign top_b = end_b == TOP;

  logic [4:0] sar_kept;
  assign sar_kept = both_high ? r & ~(5'd1 << sar_bit) : r;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_IDLE;
      sar_bit     <= '0;
      step        <= '0;
      side_p      <= '0;
      code[0]     <= '0;
      code[1]     <= '0;
      r           <= '0;
      tn          <= '0;
      tp          <= '0;
      tuner_range <= '0;
      swap        <= 1'b0;
      cal_en      <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      duty_low    <= 1'b0;
      duty_high   <= 1'b0;
    end else if (abort || stopped) begin
      // An abort clears the codes unflagged. A stopped clock ends with done and both flags, and parks the
      // tuner on every N leg: with no clock the coupling node sits at the slicer's trip point, and the parked
      // legs pull it far enough below to hold clk_out high.
      state       <= S_IDLE;
      {tuner_range, tp, tn} <= abort ? 14'd0 : tuner_lines(1'b0, PARK);
      swap        <= 1'b0;
      cal_en      <= 1'b0;
      busy        <= 1'b0;
      done        <= !abort;
      duty_low    <= !abort;
      duty_high   <= !abort;
    end else begin
      case (state)
        S_IDLE: if (start) begin
          state       <= S_WARM;
          r           <= 5'b10000;
          sar_bit     <= 3'd4;
          tn          <= '0;
          tp          <= '0;
          tuner_range <= '0;
          swap        <= 1'b0;
          cal_en      <= 1'b1;
          busy        <= 1'b1;
          done        <= 1'b0;
          duty_low    <= 1'b0;
          duty_high   <= 1'b0;
        end

        // the first window after cal_en rises can be cut short, so its decision is dropped
        S_WARM: state <= S_SAR;

        // resistance: both_high set means the caps end above vdd/2, so the finger is taken off
        S_SAR: begin
          if (sar_bit != 3'd0) begin
            r       <= sar_kept | (5'd1 << (sar_bit - 3'd1));
            sar_bit <= sar_bit - 3'd1;
          end else begin
            // one finger above the last code that left both caps low
            r     <= sar_kept == 5'd31 ? sar_kept : sar_kept + 5'd1;
            state <= S_DUTY;
            step  <= '0;
          end
        end

        S_DUTY: begin
          // result of the previous window
          if (step != 5'd0) begin
            if (read_stage == 4'd0)
              side_p[read_search] <= high_now;
            else if (high_now == side_p[read_search])
              code[read_search] <= read_trial;
          end

          // trial for the next window
          if (step != LAST_STEP) begin
            if (next_stage == 4'd0) code[next_search] <= '0;
            {tuner_range, tp, tn} <= tuner_lines(next_stage != 4'd0 && side_p[next_search], trial);
            swap <= next_search;
            step <= step + 5'd1;
          end else begin
            {tuner_range, tp, tn} <= tuner_lines(average < 0, average == 0 ? 8'd0 : magnitude);
            swap      <= 1'b0;
            cal_en    <= 1'b0;
            busy      <= 1'b0;
            done      <= 1'b1;
            state     <= S_IDLE;
            duty_high <= (side_p[0] && top_a) || (side_p[1] && top_b);
            duty_low  <= (!side_p[0] && top_a) || (!side_p[1] && top_b);
          end
        end

        default: state <= S_IDLE;
      endcase
    end
  end
endmodule
