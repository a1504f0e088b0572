# Supply current of the MCML cells beside the kit's cells

Each MCML cell runs on one bench with its nearest kit cell (`benches/CELL_supply.sp`): the same pseudo-random sequence (seed 1, 64 vectors, one every 2 ns, one bit a vector for each input) drives two drivers of each cell's own kind on every input into a fan-out of four, and the supply current of the cell under test is read through its own VDD source. The MCML cells are the extracted cells on the extracted mcml_bias, and the kit's cells are its netlists. The mean of each vector is taken over a window that starts where the cell's own inputs cross their middles (`best_tail/supply.py`), so the charge of an edge falls in the vector that caused it. The figures are reported and not gated here; the ripple ratio and the mean step are spec rows of the sign-off.

Written by `python -m best_tail.supply_report --out reports/supply_current.md` on a build of `dea057e-dirty`.

## mcml_buf_x1 beside sg13g2_buf_1

| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |
|---|---|---|---|---|---|
| tt | mcml_buf_x1 | 11.38 | 3.81 | 33.4 | 5.01 |
| tt | sg13g2_buf_1 | 3.59 | 255.8 | 7132 | 258 |
| ss | mcml_buf_x1 | 9.93 | 2.54 | 25.6 | 4.67 |
| ss | sg13g2_buf_1 | 3.11 | 141.7 | 4558 | 257 |
| ff | mcml_buf_x1 | 13.05 | 4.99 | 38.3 | 4.85 |
| ff | sg13g2_buf_1 | 4.08 | 419.1 | 10274 | 258 |
| ff_hot | mcml_buf_x1 | 12.97 | 2.73 | 21.0 | 2.50 |
| ff_hot | sg13g2_buf_1 | 4.06 | 343.3 | 8453 | 259 |

| corner | peak-to-peak of mcml_buf_x1 over that of sg13g2_buf_1 (dB) |
|---|---|
| tt | -36.5 |
| ss | -34.9 |
| ff | -38.5 |
| ff_hot | -42.0 |

## mcml_and2_x1 beside sg13g2_nand2_1

| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |
|---|---|---|---|---|---|
| tt | mcml_and2_x1 | 11.31 | 4.61 | 40.8 | 9.47 |
| tt | sg13g2_nand2_1 | 2.02 | 393.9 | 19545 | 611 |
| ss | mcml_and2_x1 | 9.84 | 3.25 | 33.0 | 10.01 |
| ss | sg13g2_nand2_1 | 1.79 | 234.4 | 13073 | 608 |
| ff | mcml_and2_x1 | 12.97 | 5.99 | 46.2 | 8.67 |
| ff | sg13g2_nand2_1 | 2.41 | 661.2 | 27382 | 605 |
| ff_hot | mcml_and2_x1 | 12.88 | 3.82 | 29.7 | 8.08 |
| ff_hot | sg13g2_nand2_1 | 2.38 | 605.3 | 25407 | 603 |

| corner | peak-to-peak of mcml_and2_x1 over that of sg13g2_nand2_1 (dB) |
|---|---|
| tt | -38.6 |
| ss | -37.2 |
| ff | -40.9 |
| ff_hot | -44.0 |

## mcml_xor2_x1 beside sg13g2_xor2_1

| corner | cell | mean current (uA) | peak-to-peak (uA) | peak-to-peak over mean (%) | largest step of the vector mean (%) |
|---|---|---|---|---|---|
| tt | mcml_xor2_x1 | 11.30 | 3.95 | 35.0 | 10.82 |
| tt | sg13g2_xor2_1 | 4.96 | 340.1 | 6856 | 390 |
| ss | mcml_xor2_x1 | 9.83 | 2.53 | 25.7 | 9.28 |
| ss | sg13g2_xor2_1 | 4.30 | 181.7 | 4221 | 385 |
| ff | mcml_xor2_x1 | 12.96 | 5.01 | 38.6 | 10.65 |
| ff | sg13g2_xor2_1 | 5.78 | 598.7 | 10358 | 393 |
| ff_hot | mcml_xor2_x1 | 12.88 | 2.81 | 21.8 | 6.72 |
| ff_hot | sg13g2_xor2_1 | 5.95 | 442.0 | 7434 | 385 |

| corner | peak-to-peak of mcml_xor2_x1 over that of sg13g2_xor2_1 (dB) |
|---|---|
| tt | -38.7 |
| ss | -37.1 |
| ff | -41.6 |
| ff_hot | -43.9 |
