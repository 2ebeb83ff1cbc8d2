module transparent_latch (
  input [1:0] data,
  input gate,
  output reg [1:0] stored
);
  always @*
    if (gate)
      stored = data;
endmodule
