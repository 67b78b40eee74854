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
    if ((B == 1'b1)) (A +=> G) = (0.1928, 0.1675);
    if ((A == 1'b1)) (B +=> G) = (0.1927, 0.1708);
    if ((B == 1'b0)) (A +=> P) = (0.1744, 0.1791);
    if ((B == 1'b1)) (A -=> P) = (0.2274, 0.2153);
    if ((A == 1'b0)) (B +=> P) = (0.1795, 0.1787);
    if ((A == 1'b1)) (B -=> P) = (0.2242, 0.2155);
  endspecify
endmodule
`endcelldefine
