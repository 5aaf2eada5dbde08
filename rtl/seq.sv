// While disabled the codes follow the presets and the divider is held in reset. Every new
// start (enable, search result, band step) releases the divider on a reference edge, so the
// loop begins near zero phase error, and the first decision after the release is dropped,
// because it compares a divider that was still in reset.
module seq #(
  parameter int unsigned START_SKIP       = 1,
  parameter logic [5:0]  RESET_COARSE     = 6'd32,
  parameter logic [7:0]  RESET_GEARS      = 8'h60,
  parameter logic [7:0]  RESET_BIAS_CYCLES = 8'd25,
  parameter int          RUN_LIMIT        = 9,
  parameter int          DIV_HOLD         = 4,
  parameter int          WALK_CYCLES      = 16,
  parameter int          CW               = 11
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          enable,
  input  logic          skip_search,
  input  logic          nsel_wr,
  input  logic [5:0]    coarse_preset,
  input  logic [5:0]    fine_preset,
  input  logic [3:0]    start_gear,
  input  logic [3:0]    n_gears,
  input  logic [7:0]    kp_acq,
  input  logic [7:0]    ki_acq,
  input  logic [7:0]    kp_trk,
  input  logic [7:0]    ki_trk,
  input  logic [7:0]    bias_cycles,
  input  logic          bias_wr,
  input  logic [5:0]    ceiling,
  input  logic [7:0]    fine_per_count,
  input  logic          dcc_en,
  input  logic          recal,
  // loop and corrector
  input  logic          early,
  input  logic          dec,
  input  logic          both_high,
  input  logic          tick,
  input  logic [CW-1:0] count,
  input  logic [5:0]    fine_level,    // integer part of the integrator
  // PI filter control
  output logic          pi_load,
  output logic          pi_run,
  output logic [5:0]    pi_preset,
  output logic [3:0]    kp_m,
  output logic [3:0]    kp_s,
  output logic [3:0]    ki_m,
  output logic [3:0]    ki_s,
  output logic [3:0]    gear,
  // analog controls (registered)
  output logic [5:0]    coarse,
  output logic          div_rst_n,
  output logic          bias_en,
  output logic          bias_fast,
  output logic          tuner_en,
  output logic [5:0]    tn,
  output logic [5:0]    tp,
  output logic [4:0]    r,
  output logic          swap,
  output logic          cal_en,
  output logic [1:0]    tuner_range,   // {p legs, n legs} at their wide setting
  // status
  output logic          lock,
  output logic          lol,
  output logic          search_done,
  output logic          cal_done,
  output logic          duty_low,
  output logic          duty_high
);
  typedef enum logic [2:0] {S_IDLE, S_SEARCH, S_START, S_RUN, S_ALIGN} state_t;
  state_t state;

  // bias start-up bypass
  localparam int BW = 8;
  logic [BW-1:0] fast_cnt;
  logic          bias_busy, bias_reload;
  assign bias_busy = fast_cnt != '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fast_cnt    <= RESET_BIAS_CYCLES;
      bias_reload <= 1'b0;
      bias_en     <= 1'b0;
      bias_fast   <= 1'b0;
    end else begin
      bias_reload <= bias_wr;
      bias_en     <= 1'b1;
      bias_fast <= bias_reload ? bias_cycles != '0 : bias_busy;
      if (bias_reload)    fast_cnt <= bias_cycles;
      else if (bias_busy) fast_cnt <= fast_cnt - 1'b1;
    end
  end

  // Gear g below the last takes the acquisition gains with kp halved and ki quartered g
  // times, and the last gear takes the tracking registers. A gear whose shift would pass 15
  // is never used, and the ladder goes from the gear before it straight to tracking.
  logic [3:0] last_gear;
  assign last_gear = (n_gears == 4'd0) ? 4'd0 : n_gears - 4'd1;

  function automatic logic usable(input logic [3:0] g, input logic [3:0] kp_shift,
                                  input logic [3:0] ki_shift);
    return ({2'b00, kp_shift} + {2'b00, g} <= 6'd15) && ({2'b00, ki_shift} + {1'b0, g, 1'b0} <= 6'd15);
  endfunction

  logic [3:0] first_gear, next_gear, gear_up;
  assign gear_up    = gear + 4'd1;
  assign first_gear = (start_gear >= last_gear || !usable(start_gear, kp_acq[3:0], ki_acq[3:0]))
                    ? last_gear : start_gear;
  assign next_gear  = (gear_up < last_gear && usable(gear_up, kp_acq[3:0], ki_acq[3:0]))
                    ? gear_up : last_gear;

  logic [5:0] kp_sh, ki_sh;
  logic       tracking;
  assign kp_sh    = {2'b00, kp_acq[3:0]} + {2'b00, gear};
  assign ki_sh    = {2'b00, ki_acq[3:0]} + {1'b0, gear, 1'b0};
  assign tracking = gear >= last_gear;
  assign kp_m = tracking ? kp_trk[7:4] : kp_acq[7:4];
  assign ki_m = tracking ? ki_trk[7:4] : ki_acq[7:4];
  assign kp_s = tracking ? kp_trk[3:0] : (kp_sh > 6'd15) ? 4'd15 : kp_sh[3:0];
  assign ki_s = tracking ? ki_trk[3:0] : (ki_sh > 6'd15) ? 4'd15 : ki_sh[3:0];

  // band search
  logic       search_start, search_busy, search_end;
  logic [5:0] search_coarse, search_fine;

  band_search #(.CW(CW)) u_search (
    .clk, .rst_n, .start(search_start), .abort(state != S_SEARCH && !search_start),
    .ceiling, .fine_per_count, .count,
    .busy(search_busy), .done(search_end), .coarse(search_coarse), .fine_start(search_fine)
  );

  // fine code held at an end
  logic [5:0] end_cycles;
  logic       at_end, end_held, walk_held, near_low, near_high;
  assign at_end    = fine_level == 6'd0 || fine_level == 6'd63;
  assign end_held  = end_cycles >= 6'd15 && at_end;
  assign walk_held = end_cycles >= 6'(WALK_CYCLES - 1) && at_end;
  assign near_low  = fine_level < 6'd8;
  assign near_high = fine_level > 6'd55;

  // In acquisition two slips of the divider count, with the fine code in the outer third
  // that way, also step the band. A beating loop does not always hold the fine code at an
  // end, and the count tells which way the target lies.
  logic signed [CW:0] drift;
  logic               slow_slips, fast_slips;
  slip_count #(.CW(CW)) u_slips (
    .clk, .rst_n, .active(state == S_RUN && !tracking), .count, .drift
  );
  assign slow_slips = drift <= -2 && fine_level > 6'd47;
  assign fast_slips = drift >= 2 && fine_level < 6'd16;

  // gear ladder, lock and loss of lock
  logic ladder_step, lock_hit, lol_event, ladder_clear;

  lock_detect #(.RUN_LIMIT(RUN_LIMIT)) u_lock (
    .clk, .rst_n, .clear(ladder_clear), .run(state == S_RUN), .early, .tracking,
    .step(ladder_step), .lock_hit
  );

  lol_detect #(.CW(CW)) u_lol (
    .clk, .rst_n, .active(state == S_RUN && tracking), .restart(1'b0),
    .end_held, .count, .lol(lol_event)
  );

  // A band step is taken when the fine code has sat at an end for WALK_CYCLES below the
  // tracking gear, or once per search when the ladder would step down with the fine code
  // within 8 units of an end, so tracking never starts where a small drift leaves the bank.
  // The second rule is not repeated, because with band spread a target can lie within 8
  // units of an end in both bands and would otherwise step back and forth.
  logic band_up, band_down, band_step, gear_step, near_used;
  assign band_up   = state == S_RUN && !tracking && coarse < ceiling
                   && ((walk_held && fine_level == 6'd63) || slow_slips
                       || (ladder_step && near_high && !near_used));
  assign band_down = state == S_RUN && !tracking && coarse != 6'd0
                   && ((walk_held && fine_level == 6'd0) || fast_slips
                       || (ladder_step && near_low && !near_used));
  assign band_step = band_up || band_down;
  assign gear_step = state == S_RUN && ladder_step && !band_step;
  assign ladder_clear = band_step || gear_step || lol_event;

  // PI filter control
  assign pi_load   = state == S_IDLE || state == S_SEARCH || band_step;
  assign pi_run    = state == S_RUN;
  // after a band step fine starts a third of the bank from the end it left, near where a
  // band overlap of about 1.3 puts the target
  assign pi_preset = state == S_IDLE ? fine_preset
                   : state == S_SEARCH ? (search_end ? search_fine : 6'd32)
                   : band_up ? 6'd16 : 6'd47;

  // state machine
  localparam int SW = (START_SKIP > 1) ? $clog2(START_SKIP) : 1;
  logic [SW-1:0] skip_cnt;
  logic [2:0]    hold;
  logic          go, relock;
  assign go = enable && !nsel_wr && !bias_busy && hold == '0;
  // a loss of lock searches again even when the start skipped the search, since the presets
  // that were lost may no longer reach the target
  assign search_start = state == S_IDLE && go && (!skip_search || relock);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= S_IDLE;
      skip_cnt    <= '0;
      hold        <= 3'(DIV_HOLD);
      gear        <= RESET_GEARS[3:0];
      coarse      <= RESET_COARSE;
      div_rst_n   <= 1'b0;
      end_cycles  <= '0;
      near_used   <= 1'b0;
      lock        <= 1'b0;
      lol         <= 1'b0;
      search_done <= 1'b0;
      relock      <= 1'b0;
    end else if (!enable || nsel_wr) begin
      state     <= S_IDLE;
      relock    <= 1'b0;
      div_rst_n <= 1'b0;
      hold      <= 3'(DIV_HOLD);
      coarse    <= coarse_preset;
      gear      <= first_gear;
      lock      <= 1'b0;
    end else begin
      if (state != S_RUN || !at_end || band_step) end_cycles <= '0;
      else if (end_cycles != 6'd63)                end_cycles <= end_cycles + 1'b1;
      case (state)
        S_IDLE: begin
          near_used <= 1'b0;
          coarse <= coarse_preset;
          gear   <= first_gear;
          if (hold != '0) hold <= hold - 1'b1;
          if (go) begin
            div_rst_n <= 1'b1;
            relock    <= 1'b0;
            if (search_start) begin
              state       <= S_SEARCH;
              search_done <= 1'b0;
            end else if (START_SKIP == 0) state <= S_RUN;
            else begin
              state    <= S_START;
              skip_cnt <= SW'(START_SKIP - 1);
            end
          end
        end

        S_SEARCH: begin
          coarse <= search_coarse;
          if (search_end) begin
            search_done <= 1'b1;
            gear        <= first_gear;
            state       <= S_ALIGN;
            div_rst_n   <= 1'b0;
            hold        <= 3'(DIV_HOLD);
          end
        end

        S_ALIGN: begin
          if (hold != '0) hold <= hold - 1'b1;
          else begin
            div_rst_n <= 1'b1;
            if (START_SKIP == 0) state <= S_RUN;
            else begin
              state    <= S_START;
              skip_cnt <= SW'(START_SKIP - 1);
            end
          end
        end

        S_START: begin
          if (skip_cnt == '0) state <= S_RUN;
          else                skip_cnt <= skip_cnt - 1'b1;
        end

        S_RUN: begin
          if (band_up)   coarse <= coarse + 1'b1;
          if (band_down) coarse <= coarse - 1'b1;
          if (gear_step) gear <= next_gear;
          if (ladder_step && band_step) near_used <= 1'b1;
          if (band_step) begin
            gear      <= first_gear;
            state     <= S_ALIGN;
            div_rst_n <= 1'b0;
            hold      <= 3'(DIV_HOLD);
          end
          if (lock_hit) begin
            lock <= 1'b1;
            lol  <= 1'b0;
          end
          // loss of lock resets the divider and starts again
          if (lol_event) begin
            lol       <= 1'b1;
            lock      <= 1'b0;
            relock    <= 1'b1;
            state     <= S_IDLE;
            div_rst_n <= 1'b0;
            hold      <= 3'(DIV_HOLD);
          end
        end

        default: state <= S_IDLE;
      endcase
    end
  end

  // Corrector calibration, once after each lock and again on a recalibrate write. Losing
  // lock aborts it and clears its codes, and the next lock starts it afresh.
  logic       cal_start, cal_started, cal_busy;
  assign cal_start = lock && dcc_en && !cal_busy && (!cal_started || recal);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cal_started <= 1'b0;
      tuner_en    <= 1'b0;
    end else begin
      tuner_en <= 1'b1;
      if (!lock)          cal_started <= 1'b0;
      else if (cal_start) cal_started <= 1'b1;
    end

  dcc_cal u_cal (
    .clk, .rst_n, .start(cal_start), .abort(!lock), .dec, .both_high, .tick,
    .r, .tn, .tp, .tuner_range, .swap, .cal_en, .busy(cal_busy), .done(cal_done),
    .duty_low, .duty_high
  );

  logic unused;
  assign unused = search_busy;
endmodule
