// Loss of lock in tracking: the fine code held at an end, or div and reference counts that
// have drifted apart by two or more since tracking began. The difference is summed over the
// windows because a slow beat slips less than one count a window and would never be seen
// window by window. A difference of one is tolerated. Both checks are blanked after every
// restart and gear step.
module lol_detect #(
  parameter int BLANK  = 64,
  parameter int WINDOW = 256,
  parameter int CW     = 11
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          active,     // low clears and restarts the blanking
  input  logic          restart,    // gear step
  input  logic          end_held,
  input  logic [CW-1:0] count,
  output logic          lol         // one cycle
);
  logic [6:0]    blank;
  logic [8:0]    timer;
  logic [CW-1:0] count_start;

  logic signed [CW:0] slip, total, total_next;
  assign slip       = $signed({1'b0, count - count_start}) - $signed((CW+1)'(WINDOW));
  assign total_next = total + slip;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      blank       <= 7'(BLANK);
      timer       <= '0;
      count_start <= '0;
      total       <= '0;
      lol         <= 1'b0;
    end else begin
      lol <= 1'b0;
      if (!active || restart) begin
        blank <= 7'(BLANK);
        total <= '0;
      end else if (blank != 0) begin
        blank <= blank - 1'b1;
        if (blank == 7'd1) begin
          count_start <= count;
          timer       <= 9'(WINDOW - 1);
        end
      end else begin
        if (end_held) lol <= 1'b1;
        if (timer == 0) begin
          if (total_next >= 2 || total_next <= -2) lol <= 1'b1;
          total <= total_next;
          count_start <= count;
          timer       <= 9'(WINDOW - 1);
        end else timer <= timer - 1'b1;
      end
    end
endmodule
