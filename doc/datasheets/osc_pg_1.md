# osc_pg_1

Generate and propagate of one adder bit. The cell computes G = A & B and P = A ^ B.

## Pins

| Pin | Direction | Capacitance at typ_1p20V_25C (fF) | Capacitance at slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.06 | 4.91 |
| B | input | 4.78 | 4.58 |

| Pin | Direction | Function | Largest load at typ_1p20V_25C (fF) | Largest load at slow_1p08V_125C (fF) |
|---|---|---|---|---|
| G | output | A & B | 300.0 | 300.0 |
| P | output | A ^ B | 300.0 | 300.0 |

## Area

The cell is 6.24 um wide and 3.78 um high, 23.5872 um2, and lib/osc_typ_1p20V_25C.lib gives 23.5872 um2. The kit cells that it is compared with take the areas below, from sg13g2_stdcell_typ_1p20V_25C.

| Cell | Area (um2) |
|---|---|
| sg13g2_xor2_1 | 14.5152 |
| sg13g2_and2_1 | 9.0720 |
| Kit cells together | 23.5872 |
| osc_pg_1 | 23.5872 |

osc_pg_1 takes 1.00 times the area of the kit cells.

## Delay

Delays are read from the Liberty tables at an input slew of 96.6 ps, with a load of 23.4 fF and with the largest load of the tables, 300 fF. The Verilog model takes the figures at 23.4 fF of the typical corner.

### typ_1p20V_25C (1.2 V, 25 C)

| Arc | Side inputs | Sense | Rise at 23.4 fF (ps) | Fall at 23.4 fF (ps) | Rise at 300 fF (ps) | Fall at 300 fF (ps) |
|---|---|---|---|---|---|---|
| A to G | B = 1 | positive unate | 189.8 | 164.7 | 952.8 | 773.6 |
| B to G | A = 1 | positive unate | 189.3 | 167.9 | 952.3 | 776.8 |
| A to P | B = 0 | positive unate | 171.7 | 175.4 | 933.8 | 784.7 |
| A to P | B = 1 | negative unate | 226.2 | 213.1 | 987.9 | 818.9 |
| B to P | A = 0 | positive unate | 179.3 | 178.2 | 942.0 | 787.4 |
| B to P | A = 1 | negative unate | 222.1 | 212.8 | 983.4 | 818.7 |

### slow_1p08V_125C (1.08 V, 125 C)

| Arc | Side inputs | Sense | Rise at 23.4 fF (ps) | Fall at 23.4 fF (ps) | Rise at 300 fF (ps) | Fall at 300 fF (ps) |
|---|---|---|---|---|---|---|
| A to G | B = 1 | positive unate | 283.9 | 242.0 | 1479.3 | 1259.4 |
| B to G | A = 1 | positive unate | 286.1 | 246.4 | 1481.4 | 1263.8 |
| A to P | B = 0 | positive unate | 257.5 | 262.6 | 1451.6 | 1281.3 |
| A to P | B = 1 | negative unate | 339.2 | 326.6 | 1533.0 | 1339.8 |
| B to P | A = 0 | positive unate | 269.5 | 270.7 | 1464.7 | 1289.4 |
| B to P | A = 1 | negative unate | 330.9 | 328.9 | 1523.8 | 1342.0 |

## Energy

Internal energy of each output transition, at an input slew of 96.6 ps and a load of 23.4 fF. It is the supply energy of the edge less leakage and the energy that charges the load, and an edge that switches two outputs shares it equally between them.

| Arc | Side inputs | Rise at typ_1p20V_25C (fJ) | Fall at typ_1p20V_25C (fJ) | Rise at slow_1p08V_125C (fJ) | Fall at slow_1p08V_125C (fJ) |
|---|---|---|---|---|---|
| A to G | B = 1 | 6.18 | 9.92 | 5.05 | 8.08 |
| B to G | A = 1 | 5.87 | 10.13 | 4.80 | 8.15 |
| A to P | B = 0 | 4.52 | 11.24 | 3.82 | 9.04 |
| A to P | B = 1 | 9.92 | 6.18 | 8.08 | 5.05 |
| B to P | A = 0 | 5.69 | 11.41 | 4.79 | 9.11 |
| B to P | A = 1 | 10.13 | 5.87 | 8.15 | 4.80 |

## Leakage

| Inputs | typ_1p20V_25C (pW) | slow_1p08V_125C (pW) |
|---|---|---|
| A = 0, B = 0 | 251.9 | 1179.2 |
| A = 0, B = 1 | 257.7 | 1694.7 |
| A = 1, B = 0 | 282.9 | 1538.3 |
| A = 1, B = 1 | 234.4 | 1444.7 |
| Mean | 256.7 | 1464.2 |

## FO4 comparison

Each arc is simulated in the FO4 bench beside the kit cell in the same arc. A ratio below 1 means that osc_pg_1 is faster.

| Arc | Kit cell | Corner | Rise (ps) | Kit rise (ps) | Rise ratio | Fall (ps) | Kit fall (ps) | Fall ratio |
|---|---|---|---|---|---|---|---|---|
| A to G, B = 1 | sg13g2_and2_1 | typ_1p20V_25C | 125.0 | 89.6 | 1.40 | 102.4 | 73.8 | 1.39 |
| A to G, B = 1 | sg13g2_and2_1 | slow_1p08V_125C | 200.7 | 143.2 | 1.40 | 162.5 | 117.4 | 1.38 |
| A to G, B = 1 | sg13g2_and2_1 | fast_1p32V_m40C | 83.8 | 59.9 | 1.40 | 67.3 | 48.8 | 1.38 |
| A to P, B = 0 | sg13g2_xor2_1 | typ_1p20V_25C | 109.3 | 125.8 | 0.87 | 115.9 | 112.3 | 1.03 |
| A to P, B = 0 | sg13g2_xor2_1 | slow_1p08V_125C | 176.2 | 197.5 | 0.89 | 184.2 | 179.3 | 1.03 |
| A to P, B = 0 | sg13g2_xor2_1 | fast_1p32V_m40C | 72.2 | 82.2 | 0.88 | 75.3 | 72.8 | 1.03 |

The plain FO4 inverter of the same bench gives the scale.

| Corner | Inverter rise (ps) | Inverter fall (ps) |
|---|---|---|
| typ_1p20V_25C | 42.8 | 40.3 |
| slow_1p08V_125C | 66.5 | 64.3 |
| fast_1p32V_m40C | 28.3 | 27.1 |

## Figures

The pin, delay, energy and leakage figures come from `oscell char osc_pg_1 --corner typ_1p20V_25C` and `oscell char osc_pg_1 --corner slow_1p08V_125C`, run on build/extracted/osc_pg_1.spice as `signoff extract` writes it, and stand in lib/osc_typ_1p20V_25C.lib and lib/osc_slow_1p08V_125C.lib. The FO4 figures come from `signoff sim signoff/osc_cells.toml fo4`, the cell size from build/lef/osc_pg_1.lef as `oscell write osc_pg_1` leaves it, and the kit areas from sg13g2_stdcell_typ_1p20V_25C. This page was written by `oscell views osc_pg_1`.
