// While disabled the codes follow the presets and the divider is held in reset. The first
// decision after the divider's release is dropped, because it compares a divider that was
// still in reset.
module seq #(
  parameter int unsigned START_SKIP       = 1,
  parameter logic [5:0]  RESET_COARSE     = 6'd32,
  parameter logic [7:0]  RESET_GEARS      = 8'h60,
  parameter logic [7:0]  RESET_BIAS_CYCLES = 8'd25
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       skip_search,
  input  logic       nsel_wr,
  input  logic [5:0] coarse_preset,
  input  logic [3:0] start_gear,
  input  logic [3:0] n_gears,
  input  logic [7:0] kp_acq,
  input  logic [7:0] ki_acq,
  input  logic [7:0] kp_trk,
  input  logic [7:0] ki_trk,
  input  logic [7:0] bias_cycles,
  input  logic       bias_wr,
  // PI filter control
  output logic       pi_load,
  output logic       pi_run,
  output logic [3:0] kp_m,
  output logic [3:0] kp_s,
  output logic [3:0] ki_m,
  output logic [3:0] ki_s,
  output logic [3:0] gear,
  // analog controls (registered)
  output logic [5:0] coarse,
  output logic       div_rst_n,
  output logic       bias_en,
  output logic       bias_fast,
  output logic       tuner_en,
  output logic [5:0] tn,
  output logic [5:0] tp,
  output logic [4:0] r,
  output logic       swap,
  output logic       cal_en,
  // status
  output logic       lock,
  output logic       lol,
  output logic       search_done,
  output logic       cal_done,
  output logic       duty_low,
  output logic       duty_high
);
  typedef enum logic [1:0] {S_IDLE, S_SEARCH, S_START, S_RUN} state_t;
  state_t state;

  // bias start-up bypass
  localparam int CW = 8;
  logic [CW-1:0] fast_cnt;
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

  // gear to gains: gear g below the last takes the acquisition values
  // with kp halved per step and ki quartered per step (shift saturates at
  // 15); the last gear takes the tracking registers.
  logic [3:0] last_gear;
  assign last_gear = (n_gears == 4'd0) ? 4'd0 : n_gears - 4'd1;

  logic [5:0] kp_sh, ki_sh;
  assign kp_sh = {2'b00, kp_acq[3:0]} + {2'b00, gear};
  assign ki_sh = {2'b00, ki_acq[3:0]} + {1'b0, gear, 1'b0};
  logic trk;
  assign trk  = gear >= last_gear;
  assign kp_m = trk ? kp_trk[7:4] : kp_acq[7:4];
  assign ki_m = trk ? ki_trk[7:4] : ki_acq[7:4];
  assign kp_s = trk ? kp_trk[3:0] : (kp_sh > 6'd15) ? 4'd15 : kp_sh[3:0];
  assign ki_s = trk ? ki_trk[3:0] : (ki_sh > 6'd15) ? 4'd15 : ki_sh[3:0];

  // state machine
  localparam int SW = (START_SKIP > 1) ? $clog2(START_SKIP) : 1;
  logic [SW-1:0] skip_cnt;
  logic          go;
  assign go = enable && !nsel_wr && !bias_busy;

  assign pi_load = state == S_IDLE;
  assign pi_run  = state == S_RUN;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      skip_cnt  <= '0;
      gear      <= RESET_GEARS[3:0];
      coarse    <= RESET_COARSE;
      div_rst_n <= 1'b0;
    end else if (!enable || nsel_wr) begin
      state     <= S_IDLE;
      div_rst_n <= 1'b0;
      coarse    <= coarse_preset;
      gear      <= (start_gear > last_gear) ? last_gear : start_gear;
    end else begin
      case (state)
        S_IDLE: begin
          coarse <= coarse_preset;
          gear   <= (start_gear > last_gear) ? last_gear : start_gear;
          if (go) begin
            div_rst_n <= 1'b1;
            if (!skip_search)         state <= S_SEARCH;
            else if (START_SKIP == 0) state <= S_RUN;
            else begin
              state    <= S_START;
              skip_cnt <= SW'(START_SKIP - 1);
            end
          end
        end
        S_SEARCH: begin
          // placeholder for band_search: keep the coarse preset
          if (START_SKIP == 0) state <= S_RUN;
          else begin
            state    <= S_START;
            skip_cnt <= SW'(START_SKIP - 1);
          end
        end
        S_START: begin
          if (skip_cnt == '0) state <= S_RUN;
          else                skip_cnt <= skip_cnt - 1'b1;
        end
        S_RUN: ; // gear ladder / lock detect / band walk go here
        default: state <= S_IDLE;
      endcase
    end
  end

  // corrector: reset values until dcc_cal exists
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tuner_en <= 1'b0;
      tn       <= 6'd32;
      tp       <= 6'd32;
      r        <= 5'd16;
      swap     <= 1'b0;
      cal_en   <= 1'b0;
    end else begin
      tuner_en <= 1'b1;
    end
  end

  assign lock        = 1'b0;
  assign lol         = 1'b0;
  assign search_done = 1'b0;
  assign cal_done    = 1'b0;
  assign duty_low    = 1'b0;
  assign duty_high   = 1'b0;
endmodule
