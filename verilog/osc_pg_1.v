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
    if ((B == 1'b1)) (A +=> G) = (0.1926, 0.1671);
    if ((A == 1'b1)) (B +=> G) = (0.1948, 0.1723);
    if ((B == 1'b0)) (A +=> P) = (0.1738, 0.1775);
    if ((B == 1'b1)) (A -=> P) = (0.2296, 0.2173);
    if ((A == 1'b0)) (B +=> P) = (0.1811, 0.1803);
    if ((A == 1'b1)) (B -=> P) = (0.2279, 0.2199);
  endspecify
endmodule
`endcelldefine
