// Binary search of the coarse code with fine at mid-scale. Trial codes above the ceiling are
// never applied and count as too fast. The last window's count error, through the fine units
// a count (Q5.3, for a 128-cycle window), gives the starting fine code. A 32-cycle count can
// misjudge a band, so when that fine code falls within MARGIN of either end of the bank the
// search steps one band that way and counts again over 128 cycles, up to WALKS times.
module band_search #(
  parameter int SETTLE = 8,
  parameter int WALKS  = 2,
  parameter int MARGIN = 8,
  parameter int CW     = 11
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          start,
  input  logic          abort,
  input  logic [5:0]    ceiling,
  input  logic [7:0]    fine_per_count,
  input  logic [CW-1:0] count,
  output logic          busy,
  output logic          done,          // one cycle, with coarse and fine_start valid
  output logic [5:0]    coarse,        // trial code while busy, result after
  output logic [5:0]    fine_start
);
  typedef enum logic [2:0] {IDLE, PICK, SETTLING, COUNTING, FINISH} state_t;
  state_t state;

  logic [5:0]         code, trial;
  logic [2:0]         bit_index;
  logic [1:0]         walks;
  logic               walking, short_window, tie_keep;
  logic [7:0]         timer;
  logic [CW-1:0]      count_start;
  logic               measured, last_short;
  logic [5:0]         last_trial;
  logic signed [CW:0] last_error;

  // binary step of this bit
  logic [5:0] bit_trial;
  assign bit_trial = code | (6'd1 << bit_index);

  // count error of the window that ends now
  logic signed [CW:0] error;
  assign error = $signed({1'b0, count - count_start}) - (short_window ? 12'sd32 : 12'sd128);

  // starting fine code from the last error
  logic signed [22:0] offset_q3, offset, fine_signed;
  assign offset_q3   = last_error * $signed({1'b0, fine_per_count}) * (last_short ? 23'sd4 : 23'sd1);
  assign offset      = (offset_q3 + 23'sd4) >>> 3;
  assign fine_signed = 23'sd32 - offset;

  // the band is stepped when the fine start falls within MARGIN units of either end, the same
  // margin the sequencer keeps before tracking, so the loop starts away from a band step
  logic walk_down, walk_up;
  assign walk_down = measured && walks != 2'(WALKS) && fine_signed < 23'(MARGIN) && last_trial != 6'd0;
  assign walk_up   = measured && walks != 2'(WALKS) && fine_signed > 23'(63 - MARGIN) && last_trial < ceiling;

  assign busy = state != IDLE;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      code         <= '0;
      trial        <= '0;
      bit_index    <= 3'd5;
      walks        <= '0;
      walking      <= 1'b0;
      tie_keep     <= 1'b1;
      short_window <= 1'b1;
      timer        <= '0;
      count_start  <= '0;
      measured     <= 1'b0;
      last_short   <= 1'b0;
      last_trial   <= '0;
      last_error   <= '0;
      coarse       <= '0;
      fine_start   <= 6'd32;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) state <= IDLE;
      else
        case (state)
          IDLE:
            if (start) begin
              code      <= '0;
              bit_index <= 3'd5;
              walks     <= '0;
              walking   <= 1'b0;
              tie_keep  <= 1'b1;
              measured  <= 1'b0;
              state     <= PICK;
            end

          // apply the next binary trial, or finish
          PICK:
            if (bit_trial > ceiling) begin
              if (bit_index == 3'd0) state <= FINISH;
              else                   bit_index <= bit_index - 1'b1;
            end else begin
              trial        <= bit_trial;
              coarse       <= bit_trial;
              short_window <= bit_index >= 3'd2;
              timer        <= 8'(SETTLE - 1);
              state        <= SETTLING;
            end

          SETTLING:
            if (timer == '0) begin
              count_start <= count;
              timer       <= short_window ? 8'd31 : 8'd127;
              state       <= COUNTING;
            end else timer <= timer - 1'b1;

          COUNTING:
            if (timer == '0) begin
              measured   <= 1'b1;
              last_trial <= trial;
              last_error <= error;
              last_short <= short_window;
              if (walking || bit_index == 3'd0) state <= FINISH;
              else begin
                // a tie only places the trial within a count of the target, so ties are
                // kept and dropped in turn and lean neither way
                if (error < 0 || (error == 0 && tie_keep)) code <= trial;
                if (error == 0) tie_keep <= !tie_keep;
                bit_index <= bit_index - 1'b1;
                state     <= PICK;
              end
            end else timer <= timer - 1'b1;

          FINISH:
            if (walk_down || walk_up) begin
              trial        <= walk_down ? last_trial - 1'b1 : last_trial + 1'b1;
              coarse       <= walk_down ? last_trial - 1'b1 : last_trial + 1'b1;
              walks        <= walks + 1'b1;
              walking      <= 1'b1;
              short_window <= 1'b0;
              timer        <= 8'(SETTLE - 1);
              state        <= SETTLING;
            end else begin
              done       <= 1'b1;
              coarse     <= measured ? last_trial : code;
              fine_start <= !measured ? 6'd32 : fine_signed < 0 ? 6'd0
                          : fine_signed > 63 ? 6'd63 : fine_signed[5:0];
              state      <= IDLE;
            end

          default: state <= IDLE;
        endcase
    end
  end
endmodule
