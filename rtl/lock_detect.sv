// A cycle is quiet while the current run of equal decisions is no longer than RUN_LIMIT
// (2D+3 for a loop latency of D cycles). step asks for the next gear after STEP_CYCLES quiet
// cycles below the tracking gear, and lock_hit follows LOCK_CYCLES of them in tracking.
// A step also needs MIN_CHANGES changes of decision among the quiet cycles: a slew through the
// threshold gives two runs of up to RUN_LIMIT with one change between them, and a step there
// would leave the overshoot to a gear with a quarter of the integral gain.
module lock_detect #(
  parameter int RUN_LIMIT   = 9,
  parameter int STEP_CYCLES = 16,
  parameter int LOCK_CYCLES = 32,
  parameter int MIN_CHANGES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic run,
  input  logic early,
  input  logic tracking,
  output logic step,
  output logic lock_hit
);
  logic       last;
  logic [4:0] run_length, run_next;
  logic [5:0] quiet;
  logic [3:0] changes, changes_next;

  assign run_next = (run_length != 0 && early == last)
                  ? ((run_length == 5'd31) ? run_length : run_length + 1'b1) : 5'd1;
  assign changes_next = (run_length != 0 && early != last && changes != 4'd15) ? changes + 1'b1 : changes;

  assign step     = !tracking && quiet >= 6'(STEP_CYCLES) && changes >= 4'(MIN_CHANGES);
  assign lock_hit = tracking && quiet >= 6'(LOCK_CYCLES);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      last       <= 1'b0;
      run_length <= '0;
      quiet      <= '0;
      changes    <= '0;
    end else if (!run) begin
      run_length <= '0;
      quiet      <= '0;
      changes    <= '0;
    end else if (clear) begin
      // the run goes on across a gear step, so a long run cut by the step is still seen
      last       <= early;
      run_length <= run_next;
      quiet      <= '0;
      changes    <= '0;
    end else begin
      last       <= early;
      run_length <= run_next;
      if (run_next > 5'(RUN_LIMIT)) begin
        quiet   <= '0;
        changes <= '0;
      end else begin
        if (quiet != 6'd63) quiet <= quiet + 1'b1;
        changes <= changes_next;
      end
    end
endmodule
