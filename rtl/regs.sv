// Reads are combinational. The register map is in rtl/README.md.
module regs #(
  parameter logic [5:0] RESET_CTRL        = 6'b0_10_000,
  parameter logic [5:0] RESET_COARSE      = 6'd32,
  parameter logic [5:0] RESET_FINE        = 6'd32,
  parameter logic [7:0] RESET_GEARS       = 8'h60,
  parameter logic [7:0] RESET_KP_ACQ      = 8'h31,
  parameter logic [7:0] RESET_KI_ACQ      = 8'h33,
  parameter logic [7:0] RESET_KP_TRK      = 8'h36,
  parameter logic [7:0] RESET_KI_TRK      = 8'h3D,
  parameter logic [7:0] RESET_BIAS_CYCLES = 8'd25,
  parameter logic [7:0] RESET_FINE_PER_COUNT = 8'h70,
  parameter logic [5:0] RESET_CEILING     = 6'd63
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  // control
  output logic       enable,
  output logic       dcc_en,
  output logic       recal,        // one-cycle pulse after a write with bit 2 set
  output logic [1:0] nsel,
  output logic       skip_search,
  output logic       nsel_wr,      // address 0 being written with a new N select (combinational)
  output logic [5:0] coarse_preset,
  output logic [5:0] fine_preset,
  output logic [3:0] start_gear,
  output logic [3:0] n_gears,
  output logic [7:0] kp_acq,
  output logic [7:0] ki_acq,
  output logic [7:0] kp_trk,
  output logic [7:0] ki_trk,
  output logic [7:0] bias_cycles,
  output logic       bias_wr,      // address 13 being written (combinational)
  output logic [7:0] fine_per_count,
  output logic [5:0] ceiling,
  // read back
  input  logic [7:0] status,
  input  logic [5:0] coarse,
  input  logic [4:0] r,
  input  logic [5:0] tn,
  input  logic [5:0] tp
);
  logic [5:0] ctrl;
  assign enable      = ctrl[0];
  assign dcc_en      = ctrl[1];
  assign nsel        = ctrl[4:3];
  assign skip_search = ctrl[5];

  // combinational, so seq resets the counter on the edge that changes nsel
  assign nsel_wr = reg_we && reg_addr == 4'd0 && reg_wdata[4:3] != ctrl[4:3];
  assign bias_wr = reg_we && reg_addr == 4'd13;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctrl          <= RESET_CTRL & 6'b111011;
      recal         <= 1'b0;
      fine_per_count <= RESET_FINE_PER_COUNT;
      ceiling       <= RESET_CEILING;
      coarse_preset <= RESET_COARSE;
      fine_preset   <= RESET_FINE;
      {n_gears, start_gear} <= RESET_GEARS;
      kp_acq        <= RESET_KP_ACQ;
      ki_acq        <= RESET_KI_ACQ;
      kp_trk        <= RESET_KP_TRK;
      ki_trk        <= RESET_KI_TRK;
      bias_cycles   <= RESET_BIAS_CYCLES;
    end else begin
      recal <= reg_we && reg_addr == 4'd0 && reg_wdata[2];
      if (reg_we)
        case (reg_addr)
          4'd0: ctrl          <= reg_wdata[5:0] & 6'b111011;
          4'd1: coarse_preset <= reg_wdata[5:0];
          4'd2: fine_preset   <= reg_wdata[5:0];
          4'd3: {n_gears, start_gear} <= reg_wdata;
          4'd4: kp_acq        <= reg_wdata;
          4'd5: ki_acq        <= reg_wdata;
          4'd6: kp_trk        <= reg_wdata;
          4'd7: ki_trk        <= reg_wdata;
          4'd13: bias_cycles  <= reg_wdata;
          4'd14: fine_per_count <= reg_wdata;
          4'd15: ceiling      <= reg_wdata[5:0];
          default: ;
        endcase
    end
  end

  always_comb
    case (reg_addr)
      4'd0:    reg_rdata = {2'b00, ctrl};
      4'd1:    reg_rdata = {2'b00, coarse_preset};
      4'd2:    reg_rdata = {2'b00, fine_preset};
      4'd3:    reg_rdata = {n_gears, start_gear};
      4'd4:    reg_rdata = kp_acq;
      4'd5:    reg_rdata = ki_acq;
      4'd6:    reg_rdata = kp_trk;
      4'd7:    reg_rdata = ki_trk;
      4'd8:    reg_rdata = status;
      4'd9:    reg_rdata = {2'b00, coarse};
      4'd10:   reg_rdata = {3'b000, r};
      4'd11:   reg_rdata = {2'b00, tn};
      4'd12:   reg_rdata = {2'b00, tp};
      4'd13:   reg_rdata = bias_cycles;
      4'd14:   reg_rdata = fine_per_count;
      default: reg_rdata = {2'b00, ceiling};
    endcase
endmodule
