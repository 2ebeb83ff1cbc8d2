module comparator (
  input [1:0] a,
  input [1:0] b,
  output greater,
  output equal
);
  assign greater = a > b;
  assign equal = a == b;
endmodule
