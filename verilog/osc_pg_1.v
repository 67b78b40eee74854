// Generate and propagate of one adder bit.
// Written by `oscell views osc_pg_1` from cells/osc_pg_1/cell.toml and lib/osc_typ_1p20V_25C.lib, with delays at an input slew of 0.0966 ns and a load of 0.0234 pF.
`timescale 1ns/1ps
`celldefine
module osc_pg_1 (A, B, G, P);
  input A;
  input B;
  output G;
  output P;

  assign G = A & B;
  assign P = A ^ B;

  specify
    if ((B == 1'b1)) (A +=> G) = (0.1965, 0.1706);
    if ((A == 1'b1)) (B +=> G) = (0.1956, 0.1733);
    if ((B == 1'b0)) (A +=> P) = (0.1747, 0.1790);
    if ((B == 1'b1)) (A -=> P) = (0.2312, 0.2194);
    if ((A == 1'b0)) (B +=> P) = (0.1810, 0.1800);
    if ((A == 1'b1)) (B -=> P) = (0.2271, 0.2188);
  endspecify
endmodule
`endcelldefine
