// Divider count against the reference count, summed over windows since active rose. A
// positive drift means the oscillator runs fast.
module slip_count #(
  parameter int WINDOW = 64,
  parameter int CW     = 11
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                active,
  input  logic [CW-1:0]       count,
  output logic signed [CW:0]  drift
);
  logic          started;
  logic [7:0]    timer;
  logic [CW-1:0] count_start;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started     <= 1'b0;
      timer       <= '0;
      count_start <= '0;
      drift       <= '0;
    end else if (!active) begin
      started <= 1'b0;
      drift   <= '0;
    end else if (!started || timer == '0) begin
      if (started)
        drift <= drift + $signed({1'b0, count - count_start}) - $signed((CW+1)'(WINDOW));
      started     <= 1'b1;
      count_start <= count;
      timer       <= 8'(WINDOW - 1);
    end else timer <= timer - 1'b1;
endmodule
