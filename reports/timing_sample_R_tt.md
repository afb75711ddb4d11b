# Solver Liberty tables against ngspice, TT

Written by `charge-ledger all --flavour R --flavour L --corner tt`. The Liberty is written from the solver, and this sample holds it to ngspice at the specification's limits for figures written to Liberty. Every arc is run on both engines at eight points of its cell's index (the four corners and the middle of the grid, and three points between grid points in both axes), and each delay and slew is held to 2% or 1 ps and each written energy to 2% or 0.01 fJ. Every hidden-power group is run on ngspice at the smallest, middle and largest slew of its index and held to its written value within 2% or 0.01 fJ. Every written setup and hold table is searched on both engines at its four corners, its middle entry and two fixed points between grid points in both axes, each figure the largest over the pin's side conditions. Entries and the solver's direct searches between grid points are held to ngspice within 2% or 1 ps, and at the points between grid points the table's bilinear interpolation is held to ngspice's direct search within 5% or 2 ps. Every figure is an accuracy gate, and a miss fails the run.

The ngspice figures are served from the committed reference in `tests/cases/reference/R_tt`, made by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82 on a host whose ngspice DFFHQNx1 ledger bench took 3.61 s, after each deck of this run was held to its row by digest. The decks that `tests/cases/reference/sample.txt` lists ran on ngspice again in this run (reports/reference_R_tt.md).

## 1. Error over the allowed error

The table gives, per figure, how many points of all cells fall in each bin.

| Figure | Points | below 0.01 | 0.01 to 0.05 | 0.05 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| cell_rise | 64 | 57 | 7 | 0 | 0 | 0 | 0 | 0.022 |
| rise_transition | 64 | 52 | 12 | 0 | 0 | 0 | 0 | 0.041 |
| cell_fall | 64 | 53 | 11 | 0 | 0 | 0 | 0 | 0.018 |
| fall_transition | 64 | 52 | 12 | 0 | 0 | 0 | 0 | 0.036 |
| rise_power | 64 | 19 | 34 | 5 | 6 | 0 | 0 | 0.177 |
| fall_power | 64 | 32 | 25 | 0 | 7 | 0 | 0 | 0.199 |
| hidden_power | 579 | 140 | 218 | 153 | 67 | 1 | 0 | 0.602 |
| setup | 126 | 20 | 46 | 24 | 28 | 8 | 0 | 0.724 |
| hold | 126 | 25 | 52 | 23 | 20 | 6 | 0 | 0.729 |
| setup between | 36 | 0 | 2 | 1 | 29 | 4 | 0 | 0.545 |
| hold between | 36 | 0 | 1 | 1 | 34 | 0 | 0 | 0.438 |

## 2. Worst figure of each cell

| Cell | Figures | Worst | Error / allowed |
|---|---:|---|---:|
| DFFHQNx1_ASAP7_75t_R | 126 | D hold_rising rise hold at 320.0000 ps, 5.0000 ps | 0.614 |
| DFFHQNx2_ASAP7_75t_R | 126 | D setup_rising fall setup at 320.0000 ps, 5.0000 ps | 0.504 |
| DHLx1_ASAP7_75t_R | 156 | D setup_falling rise setup between at 6.2996 ps, 253.9842 ps | 0.545 |
| DLLx1_ASAP7_75t_R | 156 | D setup_rising fall setup between at 6.2996 ps, 253.9842 ps | 0.520 |
| ICGx1_ASAP7_75t_R | 207 | SE hold_rising fall hold at 320.0000 ps, 5.0000 ps | 0.729 |
| SDFHx1_ASAP7_75t_R | 516 | SE setup_rising rise setup at 100.7937 ps, 15.8740 ps | 0.724 |

## 3. Worst figure of each kind

- DLLx1_ASAP7_75t_R CLK falling_edge cell_rise at 5 ps, 0.72 fF (grid): solver 29.4292 ps, ngspice 29.4068 ps, error 0.0224 of 1.0000 allowed
- DHLx1_ASAP7_75t_R CLK rising_edge rise_transition at 320 ps, 0.72 fF (grid): solver 12.5547 ps, ngspice 12.5960 ps, error 0.0413 of 1.0000 allowed
- DLLx1_ASAP7_75t_R D combinational cell_fall at 5 ps, 0.72 fF (grid): solver 25.8476 ps, ngspice 25.8295 ps, error 0.0181 of 1.0000 allowed
- DLLx1_ASAP7_75t_R D combinational fall_transition at 5 ps, 0.72 fF (grid): solver 11.8518 ps, ngspice 11.8873 ps, error 0.0355 of 1.0000 allowed
- DHLx1_ASAP7_75t_R D combinational rise_power at 5 ps, 46.08 fF (grid): solver 0.5081 fJ, ngspice 0.5064 fJ, error 0.0018 of 0.0101 allowed
- ICGx1_ASAP7_75t_R CLK combinational fall_power at 5 ps, 46.08 fF (grid): solver 1.0656 fJ, ngspice 1.0614 fJ, error 0.0042 of 0.0212 allowed
- SDFHx1_ASAP7_75t_R SE rise when !CLK & D & !SI & !QN hidden_power at 320 ps (largest): solver 0.6935 fJ, ngspice 0.7020 fJ, error 0.0085 of 0.0140 allowed
- SDFHx1_ASAP7_75t_R SE setup_rising rise setup at 100.7937 ps, 15.8740 ps (between): solver 46.1890 ps, ngspice 46.9134 ps, error 0.7243 of 1.0000 allowed
- ICGx1_ASAP7_75t_R SE hold_rising fall hold at 320.0000 ps, 5.0000 ps (corner): Liberty -62.1348 ps, ngspice -63.0537 ps, error 0.9189 of 1.2611 allowed
- DHLx1_ASAP7_75t_R D setup_falling rise setup between at 6.2996 ps, 253.9842 ps (between): Liberty -39.6881 ps, ngspice -40.7990 ps, error 1.1109 of 2.0399 allowed
- ICGx1_ASAP7_75t_R SE hold_rising fall hold between at 100.7937 ps, 15.8740 ps (between): Liberty -39.3372 ps, ngspice -40.2176 ps, error 0.8804 of 2.0109 allowed

## 4. Constraint tables between grid points

The table gives, for every written setup and hold table, the larger error of its interpolated value against ngspice's direct search at the two points between grid points, and the solver's direct search against ngspice's at the same points.

| Cell | Table | Interpolated, ps | Of allowed | Solver, ps | Of allowed |
|---|---|---:|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | D setup_rising rise | 0.388 | 0.194 | 0.130 | 0.130 |
| DFFHQNx1_ASAP7_75t_R | D setup_rising fall | 0.848 | 0.409 | 0.078 | 0.078 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising rise | 0.318 | 0.159 | 0.126 | 0.126 |
| DFFHQNx1_ASAP7_75t_R | D hold_rising fall | 0.695 | 0.280 | 0.029 | 0.029 |
| DFFHQNx2_ASAP7_75t_R | D setup_rising rise | 0.388 | 0.194 | 0.119 | 0.119 |
| DFFHQNx2_ASAP7_75t_R | D setup_rising fall | 0.876 | 0.426 | 0.077 | 0.077 |
| DFFHQNx2_ASAP7_75t_R | D hold_rising rise | 0.305 | 0.152 | 0.144 | 0.144 |
| DFFHQNx2_ASAP7_75t_R | D hold_rising fall | 0.709 | 0.284 | 0.040 | 0.040 |
| DHLx1_ASAP7_75t_R | D setup_falling rise | 1.111 | 0.545 | 0.379 | 0.379 |
| DHLx1_ASAP7_75t_R | D setup_falling fall | 0.270 | 0.135 | 0.032 | 0.032 |
| DHLx1_ASAP7_75t_R | D hold_falling rise | 0.766 | 0.343 | 0.036 | 0.036 |
| DHLx1_ASAP7_75t_R | D hold_falling fall | 0.236 | 0.118 | 0.000 | 0.000 |
| DLLx1_ASAP7_75t_R | D setup_rising rise | 0.292 | 0.146 | 0.063 | 0.063 |
| DLLx1_ASAP7_75t_R | D setup_rising fall | 1.040 | 0.520 | 0.375 | 0.375 |
| DLLx1_ASAP7_75t_R | D hold_rising rise | 0.237 | 0.119 | 0.019 | 0.019 |
| DLLx1_ASAP7_75t_R | D hold_rising fall | 0.691 | 0.346 | 0.055 | 0.055 |
| ICGx1_ASAP7_75t_R | ENA setup_rising rise | 1.127 | 0.258 | 0.331 | 0.295 |
| ICGx1_ASAP7_75t_R | ENA setup_rising fall | 0.803 | 0.305 | 0.372 | 0.354 |
| ICGx1_ASAP7_75t_R | ENA hold_rising rise | 0.737 | 0.287 | 0.381 | 0.371 |
| ICGx1_ASAP7_75t_R | ENA hold_rising fall | 0.938 | 0.431 | 0.613 | 0.613 |
| ICGx1_ASAP7_75t_R | SE setup_rising rise | 1.125 | 0.256 | 0.500 | 0.431 |
| ICGx1_ASAP7_75t_R | SE setup_rising fall | 0.706 | 0.287 | 0.347 | 0.347 |
| ICGx1_ASAP7_75t_R | SE hold_rising rise | 1.135 | 0.290 | 0.576 | 0.541 |
| ICGx1_ASAP7_75t_R | SE hold_rising fall | 0.880 | 0.438 | 0.334 | 0.334 |
| SDFHx1_ASAP7_75t_R | D setup_rising rise | 0.492 | 0.246 | 0.206 | 0.206 |
| SDFHx1_ASAP7_75t_R | D setup_rising fall | 1.011 | 0.505 | 0.467 | 0.467 |
| SDFHx1_ASAP7_75t_R | D hold_rising rise | 0.503 | 0.252 | 0.244 | 0.244 |
| SDFHx1_ASAP7_75t_R | D hold_rising fall | 0.720 | 0.338 | 0.230 | 0.230 |
| SDFHx1_ASAP7_75t_R | SI setup_rising rise | 0.507 | 0.253 | 0.164 | 0.164 |
| SDFHx1_ASAP7_75t_R | SI setup_rising fall | 1.020 | 0.510 | 0.624 | 0.624 |
| SDFHx1_ASAP7_75t_R | SI hold_rising rise | 0.478 | 0.239 | 0.207 | 0.207 |
| SDFHx1_ASAP7_75t_R | SI hold_rising fall | 0.747 | 0.332 | 0.069 | 0.069 |
| SDFHx1_ASAP7_75t_R | SE setup_rising rise | 0.997 | 0.425 | 0.724 | 0.724 |
| SDFHx1_ASAP7_75t_R | SE setup_rising fall | 0.900 | 0.308 | 0.752 | 0.644 |
| SDFHx1_ASAP7_75t_R | SE hold_rising rise | 0.756 | 0.378 | 0.092 | 0.092 |
| SDFHx1_ASAP7_75t_R | SE hold_rising fall | 0.763 | 0.331 | 0.189 | 0.189 |

## 5. Misses

None.
