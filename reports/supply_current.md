# Supply current of the MCML cells beside the kit's cells

Each MCML cell runs on one bench with its nearest kit cell (`benches/CELL_supply.sp`): the same pseudo-random sequence (seed 1, 64 vectors, one every 2 ns, one bit a vector for each input) drives two drivers of each cell's own kind on every input into a fan-out of four, and the supply current of the cell under test is read through its own VDD source. The MCML cells are the extracted cells on the extracted mcml_bias, and the kit's cells are its netlists. The mean of each vector is taken over a window that starts where the cell's own inputs cross their middles (`best_tail/supply.py`), so the charge of an edge falls in the vector that caused it. The figures are reported and not gated here; the ripple ratio and the mean step are spec rows of the sign-off.

Written by `python -m best_tail.supply_report --out reports/supply_current.md` on a build of `0c1ee50`.

## mcml_buf_x1 beside sg13g2_buf_1

| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |
|---|---|---|---|---|---|
| tt | mcml_buf_x1 | 11.39 | 3.61 | 31.7 | 5.25 |
| tt | sg13g2_buf_1 | 3.57 | 252.3 | 7070 | 259 |
| ss | mcml_buf_x1 | 9.94 | 2.55 | 25.7 | 4.90 |
| ss | sg13g2_buf_1 | 3.09 | 142.4 | 4605 | 257 |
| ff | mcml_buf_x1 | 13.06 | 5.04 | 38.6 | 5.00 |
| ff | sg13g2_buf_1 | 4.09 | 428.0 | 10462 | 261 |
| ff_hot | mcml_buf_x1 | 12.98 | 2.77 | 21.3 | 2.59 |
| ff_hot | sg13g2_buf_1 | 4.10 | 362.7 | 8853 | 259 |

| corner | peak-to-peak of mcml_buf_x1 over that of sg13g2_buf_1 (dB) |
|---|---|
| tt | -36.9 |
| ss | -34.9 |
| ff | -38.6 |
| ff_hot | -42.4 |

## mcml_and2_x1 beside sg13g2_nand2_1

| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |
|---|---|---|---|---|---|
| tt | mcml_and2_x1 | 11.31 | 4.60 | 40.7 | 9.42 |
| tt | sg13g2_nand2_1 | 2.05 | 418.7 | 20444 | 617 |
| ss | mcml_and2_x1 | 9.84 | 3.19 | 32.4 | 10.02 |
| ss | sg13g2_nand2_1 | 1.78 | 232.1 | 13053 | 610 |
| ff | mcml_and2_x1 | 12.97 | 5.96 | 45.9 | 8.61 |
| ff | sg13g2_nand2_1 | 2.35 | 703.6 | 29891 | 621 |
| ff_hot | mcml_and2_x1 | 12.88 | 3.72 | 28.9 | 8.04 |
| ff_hot | sg13g2_nand2_1 | 2.38 | 602.6 | 25363 | 611 |

| corner | peak-to-peak of mcml_and2_x1 over that of sg13g2_nand2_1 (dB) |
|---|---|
| tt | -39.2 |
| ss | -37.2 |
| ff | -41.4 |
| ff_hot | -44.2 |

## mcml_xor2_x1 beside sg13g2_xor2_1

| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |
|---|---|---|---|---|---|
| tt | mcml_xor2_x1 | 11.30 | 3.93 | 34.8 | 10.86 |
| tt | sg13g2_xor2_1 | 4.98 | 350.2 | 7037 | 391 |
| ss | mcml_xor2_x1 | 9.83 | 2.53 | 25.7 | 9.29 |
| ss | sg13g2_xor2_1 | 4.30 | 191.9 | 4461 | 385 |
| ff | mcml_xor2_x1 | 12.96 | 4.88 | 37.7 | 10.71 |
| ff | sg13g2_xor2_1 | 5.76 | 600.2 | 10419 | 394 |
| ff_hot | mcml_xor2_x1 | 12.88 | 2.77 | 21.5 | 6.80 |
| ff_hot | sg13g2_xor2_1 | 5.95 | 510.6 | 8588 | 387 |

| corner | peak-to-peak of mcml_xor2_x1 over that of sg13g2_xor2_1 (dB) |
|---|---|
| tt | -39.0 |
| ss | -37.6 |
| ff | -41.8 |
| ff_hot | -45.3 |
