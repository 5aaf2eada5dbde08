// Free-running Gray count of div edges, read on the falling reference edge. In lock the div
// edge sits on the rising reference edge, so a read there would be old or new at random.
module div_count #(
  parameter int CW = 11
) (
  input  logic          clk,
  input  logic          rst_n,
  input  logic          div,
  output logic [CW-1:0] count    // binary, in the rising-edge domain
);
  // divided domain
  logic [CW-1:0] bin, gray;
  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      bin  <= '0;
      gray <= '0;
    end else begin
      bin  <= bin + 1'b1;
      gray <= (bin + 1'b1) ^ ((bin + 1'b1) >> 1);
    end

  // two-flop synchroniser on the falling edge
  logic [CW-1:0] sync1, sync2;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      sync1 <= '0;
      sync2 <= '0;
    end else begin
      sync1 <= gray;
      sync2 <= sync1;
    end

  // gray to binary
  function automatic logic [CW-1:0] gray_to_binary(input logic [CW-1:0] g);
    logic [CW-1:0] b;
    b[CW-1] = g[CW-1];
    for (int i = CW - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= gray_to_binary(sync2);
endmodule
