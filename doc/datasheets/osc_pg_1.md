# osc_pg_1

Generate and propagate of one adder bit. The cell computes G = A & B and P = A ^ B.

## Pins

| Pin | Direction | Capacitance at typ_1p20V_25C (fF) | Capacitance at slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.91 | 5.75 |
| B | input | 4.77 | 4.57 |

| Pin | Direction | Function | Largest load at typ_1p20V_25C (fF) | Largest load at slow_1p08V_125C (fF) |
|---|---|---|---|---|
| G | output | A & B | 300.0 | 300.0 |
| P | output | A ^ B | 300.0 | 300.0 |

## Area

The cell is 5.28 um wide and 3.78 um high, 19.9584 um2, and lib/osc_typ_1p20V_25C.lib gives 19.9584 um2. The kit cells that it is compared with take the areas below, from sg13g2_stdcell_typ_1p20V_25C.

| Cell | Area (um2) |
|---|---|
| sg13g2_xor2_1 | 14.5152 |
| sg13g2_and2_1 | 9.0720 |
| Kit cells together | 23.5872 |
| osc_pg_1 | 19.9584 |

osc_pg_1 takes 0.85 times the area of the kit cells.

## Delay

Delays are read from the Liberty tables at an input slew of 96.6 ps, with a load of 23.4 fF and with the largest load of the tables, 300 fF. The Verilog model takes the figures at 23.4 fF of the typical corner.

### typ_1p20V_25C (1.2 V, 25 C)

| Arc | Side inputs | Sense | Rise at 23.4 fF (ps) | Fall at 23.4 fF (ps) | Rise at 300 fF (ps) | Fall at 300 fF (ps) |
|---|---|---|---|---|---|---|
| A to G | B = 1 | positive unate | 192.8 | 167.5 | 955.9 | 776.2 |
| B to G | A = 1 | positive unate | 192.7 | 170.8 | 955.8 | 779.7 |
| A to P | B = 0 | positive unate | 174.4 | 179.1 | 936.2 | 787.9 |
| A to P | B = 1 | negative unate | 227.4 | 215.3 | 989.4 | 821.4 |
| B to P | A = 0 | positive unate | 179.5 | 178.7 | 942.2 | 787.8 |
| B to P | A = 1 | negative unate | 224.2 | 215.5 | 985.4 | 821.2 |

### slow_1p08V_125C (1.08 V, 125 C)

| Arc | Side inputs | Sense | Rise at 23.4 fF (ps) | Fall at 23.4 fF (ps) | Rise at 300 fF (ps) | Fall at 300 fF (ps) |
|---|---|---|---|---|---|---|
| A to G | B = 1 | positive unate | 289.0 | 246.5 | 1484.3 | 1263.6 |
| B to G | A = 1 | positive unate | 291.7 | 251.2 | 1487.2 | 1268.6 |
| A to P | B = 0 | positive unate | 261.8 | 268.4 | 1455.3 | 1286.2 |
| A to P | B = 1 | negative unate | 340.9 | 330.0 | 1535.1 | 1343.6 |
| B to P | A = 0 | positive unate | 269.3 | 271.1 | 1464.6 | 1289.4 |
| B to P | A = 1 | negative unate | 333.8 | 332.8 | 1526.5 | 1345.7 |

## Energy

Internal energy of each output transition, at an input slew of 96.6 ps and a load of 23.4 fF. It is the supply energy of the edge less leakage and the energy that charges the load, and an edge that switches two outputs shares it equally between them.

| Arc | Side inputs | Rise at typ_1p20V_25C (fJ) | Fall at typ_1p20V_25C (fJ) | Rise at slow_1p08V_125C (fJ) | Fall at slow_1p08V_125C (fJ) |
|---|---|---|---|---|---|
| A to G | B = 1 | 6.57 | 10.45 | 5.38 | 8.50 |
| B to G | A = 1 | 6.37 | 10.42 | 5.21 | 8.37 |
| A to P | B = 0 | 3.76 | 12.46 | 3.21 | 10.08 |
| A to P | B = 1 | 10.45 | 6.57 | 8.50 | 5.38 |
| B to P | A = 0 | 5.16 | 12.13 | 4.32 | 9.70 |
| B to P | A = 1 | 10.42 | 6.37 | 8.37 | 5.21 |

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
| A to G, B = 1 | sg13g2_and2_1 | typ_1p20V_25C | 130.3 | 89.6 | 1.45 | 106.7 | 73.8 | 1.45 |
| A to G, B = 1 | sg13g2_and2_1 | slow_1p08V_125C | 209.3 | 143.2 | 1.46 | 169.6 | 117.4 | 1.44 |
| A to G, B = 1 | sg13g2_and2_1 | fast_1p32V_m40C | 87.1 | 59.9 | 1.45 | 70.1 | 48.8 | 1.44 |
| A to P, B = 0 | sg13g2_xor2_1 | typ_1p20V_25C | 114.9 | 125.8 | 0.91 | 122.3 | 112.3 | 1.09 |
| A to P, B = 0 | sg13g2_xor2_1 | slow_1p08V_125C | 185.2 | 197.5 | 0.94 | 194.2 | 179.3 | 1.08 |
| A to P, B = 0 | sg13g2_xor2_1 | fast_1p32V_m40C | 75.8 | 82.2 | 0.92 | 79.5 | 72.8 | 1.09 |

The plain FO4 inverter of the same bench gives the scale.

| Corner | Inverter rise (ps) | Inverter fall (ps) |
|---|---|---|
| typ_1p20V_25C | 42.8 | 40.3 |
| slow_1p08V_125C | 66.5 | 64.3 |
| fast_1p32V_m40C | 28.3 | 27.1 |

## Figures

The pin, delay, energy and leakage figures come from `oscell char osc_pg_1 --corner typ_1p20V_25C` and `oscell char osc_pg_1 --corner slow_1p08V_125C`, run on build/extracted/osc_pg_1.spice as `signoff extract` writes it, and stand in lib/osc_typ_1p20V_25C.lib and lib/osc_slow_1p08V_125C.lib. The FO4 figures come from `signoff sim signoff/osc_cells.toml fo4`, the cell size from build/lef/osc_pg_1.lef as `oscell write osc_pg_1` leaves it, and the kit areas from sg13g2_stdcell_typ_1p20V_25C. This page was written by `oscell views osc_pg_1`.
