# osc_pg_1

Generate and propagate of one adder bit. The cell computes G = A & B and P = A ^ B.

## Pins

| Pin | Direction | Capacitance at typ_1p20V_25C (fF) | Capacitance at slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.73 | 5.57 |
| B | input | 4.76 | 4.56 |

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
| A to G | B = 1 | positive unate | 196.5 | 170.6 | 959.8 | 779.5 |
| B to G | A = 1 | positive unate | 195.6 | 173.3 | 958.9 | 782.4 |
| A to P | B = 0 | positive unate | 174.7 | 179.0 | 937.0 | 788.3 |
| A to P | B = 1 | negative unate | 231.2 | 219.4 | 992.9 | 825.2 |
| B to P | A = 0 | positive unate | 181.0 | 180.0 | 943.9 | 789.3 |
| B to P | A = 1 | negative unate | 227.1 | 218.8 | 988.2 | 824.5 |

### slow_1p08V_125C (1.08 V, 125 C)

| Arc | Side inputs | Sense | Rise at 23.4 fF (ps) | Fall at 23.4 fF (ps) | Rise at 300 fF (ps) | Fall at 300 fF (ps) |
|---|---|---|---|---|---|---|
| A to G | B = 1 | positive unate | 295.2 | 251.4 | 1490.9 | 1268.8 |
| B to G | A = 1 | positive unate | 296.5 | 255.1 | 1492.4 | 1272.9 |
| A to P | B = 0 | positive unate | 262.1 | 268.1 | 1456.4 | 1286.7 |
| A to P | B = 1 | negative unate | 346.8 | 336.9 | 1540.4 | 1350.0 |
| B to P | A = 0 | positive unate | 271.7 | 273.2 | 1467.3 | 1291.9 |
| B to P | A = 1 | negative unate | 338.3 | 338.3 | 1530.9 | 1351.2 |

## Energy

Internal energy of each output transition, at an input slew of 96.6 ps and a load of 23.4 fF. It is the supply energy of the edge less leakage and the energy that charges the load, and an edge that switches two outputs shares it equally between them.

| Arc | Side inputs | Rise at typ_1p20V_25C (fJ) | Fall at typ_1p20V_25C (fJ) | Rise at slow_1p08V_125C (fJ) | Fall at slow_1p08V_125C (fJ) |
|---|---|---|---|---|---|
| A to G | B = 1 | 6.73 | 10.92 | 5.51 | 8.89 |
| B to G | A = 1 | 6.60 | 10.78 | 5.40 | 8.66 |
| A to P | B = 0 | 3.94 | 12.74 | 3.34 | 10.29 |
| A to P | B = 1 | 10.92 | 6.73 | 8.89 | 5.51 |
| B to P | A = 0 | 5.64 | 12.29 | 4.71 | 9.83 |
| B to P | A = 1 | 10.78 | 6.60 | 8.66 | 5.40 |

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
| A to G, B = 1 | sg13g2_and2_1 | typ_1p20V_25C | 133.6 | 89.6 | 1.49 | 109.5 | 73.8 | 1.49 |
| A to G, B = 1 | sg13g2_and2_1 | slow_1p08V_125C | 214.8 | 143.2 | 1.50 | 174.2 | 117.4 | 1.48 |
| A to G, B = 1 | sg13g2_and2_1 | fast_1p32V_m40C | 89.3 | 59.9 | 1.49 | 71.8 | 48.8 | 1.47 |
| A to P, B = 0 | sg13g2_xor2_1 | typ_1p20V_25C | 114.2 | 125.8 | 0.91 | 121.3 | 112.3 | 1.08 |
| A to P, B = 0 | sg13g2_xor2_1 | slow_1p08V_125C | 183.9 | 197.5 | 0.93 | 192.6 | 179.3 | 1.07 |
| A to P, B = 0 | sg13g2_xor2_1 | fast_1p32V_m40C | 75.4 | 82.2 | 0.92 | 78.9 | 72.8 | 1.08 |

The plain FO4 inverter of the same bench gives the scale.

| Corner | Inverter rise (ps) | Inverter fall (ps) |
|---|---|---|
| typ_1p20V_25C | 42.8 | 40.3 |
| slow_1p08V_125C | 66.5 | 64.3 |
| fast_1p32V_m40C | 28.3 | 27.1 |

## Figures

The pin, delay, energy and leakage figures come from `oscell char osc_pg_1 --corner typ_1p20V_25C` and `oscell char osc_pg_1 --corner slow_1p08V_125C`, run on build/extracted/osc_pg_1.spice as `signoff extract` writes it, and stand in lib/osc_typ_1p20V_25C.lib and lib/osc_slow_1p08V_125C.lib. The FO4 figures come from `signoff sim signoff/osc_cells.toml fo4`, the cell size from build/lef/osc_pg_1.lef as `oscell write osc_pg_1` leaves it, and the kit areas from sg13g2_stdcell_typ_1p20V_25C. This page was written by `oscell views osc_pg_1`.
