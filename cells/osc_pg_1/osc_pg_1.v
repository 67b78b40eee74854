// Generate and propagate of one adder bit.
`timescale 1ns/1ps
`celldefine
module osc_pg_1 (A, B, G, P);
  input A;
  input B;
  output G;
  output P;

  and (G, A, B);
  xor (P, A, B);
endmodule
`endcelldefine
