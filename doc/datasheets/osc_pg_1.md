# osc_pg_1

Generate and propagate of one adder bit. The cell computes G = A & B and P = A ^ B.

## Pins

| Pin | Direction | Capacitance at typ_1p20V_25C (fF) | Capacitance at slow_1p08V_125C (fF) |
|---|---|---|---|
| A | input | 5.52 | 5.37 |
| B | input | 6.10 | 5.90 |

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
| A to G | B = 1 | positive unate | 192.6 | 167.1 | 954.9 | 775.1 |
| B to G | A = 1 | positive unate | 194.8 | 172.3 | 957.5 | 780.2 |
| A to P | B = 0 | positive unate | 173.8 | 177.5 | 936.1 | 786.5 |
| A to P | B = 1 | negative unate | 229.6 | 217.3 | 991.8 | 824.0 |
| B to P | A = 0 | positive unate | 181.1 | 180.3 | 944.1 | 789.8 |
| B to P | A = 1 | negative unate | 227.9 | 219.9 | 990.3 | 827.0 |

### slow_1p08V_125C (1.08 V, 125 C)

| Arc | Side inputs | Sense | Rise at 23.4 fF (ps) | Fall at 23.4 fF (ps) | Rise at 300 fF (ps) | Fall at 300 fF (ps) |
|---|---|---|---|---|---|---|
| A to G | B = 1 | positive unate | 289.1 | 246.0 | 1483.0 | 1261.5 |
| B to G | A = 1 | positive unate | 296.2 | 253.7 | 1490.4 | 1268.9 |
| A to P | B = 0 | positive unate | 260.5 | 265.6 | 1455.1 | 1283.1 |
| A to P | B = 1 | negative unate | 344.2 | 333.7 | 1536.8 | 1347.8 |
| B to P | A = 0 | positive unate | 271.9 | 273.8 | 1467.3 | 1291.8 |
| B to P | A = 1 | negative unate | 339.8 | 341.0 | 1532.0 | 1356.1 |

## Energy

Internal energy of each output transition, at an input slew of 96.6 ps and a load of 23.4 fF. It is the supply energy of the edge less leakage and the energy that charges the load, and an edge that switches two outputs shares it equally between them.

| Arc | Side inputs | Rise at typ_1p20V_25C (fJ) | Fall at typ_1p20V_25C (fJ) | Rise at slow_1p08V_125C (fJ) | Fall at slow_1p08V_125C (fJ) |
|---|---|---|---|---|---|
| A to G | B = 1 | 6.80 | 10.04 | 5.57 | 8.15 |
| B to G | A = 1 | 6.25 | 10.62 | 5.15 | 8.54 |
| A to P | B = 0 | 4.34 | 12.18 | 3.65 | 9.83 |
| A to P | B = 1 | 10.04 | 6.80 | 8.15 | 5.57 |
| B to P | A = 0 | 4.68 | 13.24 | 3.93 | 10.61 |
| B to P | A = 1 | 10.62 | 6.25 | 8.54 | 5.15 |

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
| A to G, B = 1 | sg13g2_and2_1 | typ_1p20V_25C | 128.7 | 89.6 | 1.44 | 105.4 | 73.8 | 1.43 |
| A to G, B = 1 | sg13g2_and2_1 | slow_1p08V_125C | 207.3 | 143.2 | 1.45 | 167.8 | 117.4 | 1.43 |
| A to G, B = 1 | sg13g2_and2_1 | fast_1p32V_m40C | 86.0 | 59.9 | 1.43 | 69.1 | 48.8 | 1.42 |
| A to P, B = 0 | sg13g2_xor2_1 | typ_1p20V_25C | 112.8 | 125.8 | 0.90 | 119.1 | 112.3 | 1.06 |
| A to P, B = 0 | sg13g2_xor2_1 | slow_1p08V_125C | 181.5 | 197.6 | 0.92 | 189.0 | 179.3 | 1.05 |
| A to P, B = 0 | sg13g2_xor2_1 | fast_1p32V_m40C | 74.6 | 82.2 | 0.91 | 77.5 | 72.8 | 1.06 |

The plain FO4 inverter of the same bench gives the scale.

| Corner | Inverter rise (ps) | Inverter fall (ps) |
|---|---|---|
| typ_1p20V_25C | 42.8 | 40.3 |
| slow_1p08V_125C | 66.5 | 64.3 |
| fast_1p32V_m40C | 28.3 | 27.1 |

## Figures

The pin, delay, energy and leakage figures come from `oscell char osc_pg_1 --corner typ_1p20V_25C` and `oscell char osc_pg_1 --corner slow_1p08V_125C`, run on build/extracted/osc_pg_1.spice as `signoff extract` writes it, and stand in lib/osc_typ_1p20V_25C.lib and lib/osc_slow_1p08V_125C.lib. The FO4 figures come from `signoff sim signoff/osc_cells.toml fo4` for the cell and `signoff sim signoff/osc_cells.toml fo4_kit` for the kit cells, the cell size from build/lef/osc_pg_1.lef as `oscell write osc_pg_1` leaves it, and the kit areas from sg13g2_stdcell_typ_1p20V_25C. This page was written by `oscell views osc_pg_1`.
