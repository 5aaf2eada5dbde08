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
  logic [1:0] far;
  logic [5:0] code [2];

  // Each search takes its sign, then six fine bits. Only a search still unflipped at fine code 63
  // goes on with six bits more on its side's range leg, which is worth 64 fine codes; the others hold
  // their code. The range leg is never tried otherwise, because at ss it can stop the clock.
  localparam logic [4:0] LAST_STEP = 5'd26;

  // the decision read on this edge belongs to the window of the previous edge
  logic       read_search;
  logic [3:0] read_stage;
  logic       high_now;
  logic [5:0] read_bit;
  assign read_search = step[0] ^ 1'b1;
  assign read_stage  = 4'(({1'b0, step} - 6'd1) >> 1);
  assign high_now    = missed ? !side_p[read_search] : dec ^ swap;
  assign read_bit    = 6'd1 << (read_stage > 4'd6 ? 4'd12 - read_stage : 4'd6 - read_stage);

  logic       next_search;
  logic [3:0] next_stage;
  logic [5:0] next_bit;
  assign next_search = step[0];
  assign next_stage  = step[4:1];
  assign next_bit    = 6'd1 << (next_stage > 4'd6 ? 4'd12 - next_stage : 4'd6 - next_stage);

  // a decision counts in the fine pass, and in the range pass of a far search only
  logic read_counts;
  assign read_counts = read_stage != 4'd0 && (read_stage < 4'd7 || far[read_search]);

  assign stopped = missed && (state == S_SAR || (state == S_DUTY && step != 5'd0 && read_stage == 4'd0));

  logic [6:0] reach_a, reach_b;
  logic       last_kept_b;
  assign last_kept_b = high_now == side_p[1] && far[1];
  assign reach_a = {far[0], code[0]};
  assign reach_b = {far[1], last_kept_b ? code[1] | 6'd1 : code[1]};

  // each search crossed between m and m + 1 on its own side: positions in half codes
  logic signed [9:0]  pos_a, pos_b;
  logic signed [10:0] pos_sum, average, size;
  logic        [6:0]  magnitude;
  assign pos_a     = side_p[0] ? -10'sd1 - 10'(signed'({1'b0, reach_a, 1'b0}))
                               :  10'sd1 + 10'(signed'({1'b0, reach_a, 1'b0}));
  assign pos_b     = side_p[1] ? -10'sd1 - 10'(signed'({1'b0, reach_b, 1'b0}))
                               :  10'sd1 + 10'(signed'({1'b0, reach_b, 1'b0}));
  assign pos_sum   = 11'(pos_a) + 11'(pos_b);
  assign average   = (pos_sum + 11'sd2) >>> 2;
  assign size      = average < 0 ? -average : average;
  assign magnitude = size > 11'sd127 ? 7'd127 : size[6:0];

  logic [4:0] sar_kept;
  assign sar_kept = both_high ? r & ~(5'd1 << sar_bit) : r;

  logic [5:0] trial;
  logic       on_p, trial_far;
  always_comb begin
    on_p      = next_stage != 4'd0 && side_p[next_search];
    trial_far = next_stage > 4'd6 && far[next_search];
    if (next_stage == 4'd0)
      trial = '0;
    else if (next_stage == 4'd7 && far[next_search])
      trial = next_bit;
    else if (next_stage > 4'd6 && !far[next_search])
      trial = code[next_search];
    else
      trial = code[next_search] | next_bit;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_IDLE;
      sar_bit     <= '0;
      step        <= '0;
      side_p      <= '0;
      far         <= '0;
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
      // an abort clears the codes unflagged, a stopped clock ends with done and both flags
      state       <= S_IDLE;
      tn          <= '0;
      tp          <= '0;
      tuner_range <= '0;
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
            else if (read_counts && high_now == side_p[read_search])
              code[read_search] <= code[read_search] | read_bit;
            if (read_stage == 4'd6)
              far[read_search] <= high_now == side_p[read_search] && (code[read_search] | read_bit) == 6'd63;
          end

          // trial for the next window
          if (step != LAST_STEP) begin
            if (next_stage == 4'd0 || (next_stage == 4'd7 && far[next_search])) code[next_search] <= '0;
            if (next_stage == 4'd0) far[next_search] <= 1'b0;
            tn          <= on_p ? 6'd0 : trial;
            tp          <= on_p ? trial : 6'd0;
            tuner_range <= {on_p && trial_far, !on_p && trial_far};
            swap        <= next_search;
            step        <= step + 5'd1;
          end else begin
            tn          <= average > 0 ? magnitude[5:0] : 6'd0;
            tp          <= average < 0 ? magnitude[5:0] : 6'd0;
            tuner_range <= {average < 0 && magnitude[6], average > 0 && magnitude[6]};
            swap        <= 1'b0;
            cal_en      <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b1;
            state       <= S_IDLE;
            // out of range only when both searches sit at the same full-scale end
            duty_high <= side_p[0] && side_p[1] && reach_a == 7'd127 && reach_b == 7'd127;
            duty_low  <= !side_p[0] && !side_p[1] && reach_a == 7'd127 && reach_b == 7'd127;
          end
        end

        default: state <= S_IDLE;
      endcase
    end
  end
endmodule
