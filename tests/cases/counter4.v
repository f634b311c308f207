// 4-bit synchronous counter: a small registered design for Yosys to map onto our cells (flops by
// dfflibmap) and OpenSTA to time from the clock.  Synchronous reset and enable only: the library's
// one flop (dfxtp) has no asynchronous clear or preset.
module counter4 (input clk, input rst, input en, output reg [3:0] q);
  always @(posedge clk)
    if (rst)
      q <= 4'd0;
    else if (en)
      q <= q + 4'd1;
endmodule
