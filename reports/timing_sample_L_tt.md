# Solver Liberty tables against ngspice, TT

Written by `charge-ledger all --flavour R --flavour L --corner tt`. The Liberty is written from the solver, and this sample holds it to ngspice at the specification's limits for figures written to Liberty. Every arc is run on both engines at eight points of its cell's index (the four corners and the middle of the grid, and three points between grid points in both axes), and each delay and slew is held to 2% or 1 ps and each written energy to 2% or 0.01 fJ. Every hidden-power group is run on ngspice at the smallest, middle and largest slew of its index and held to its written value within 2% or 0.01 fJ. Every written setup and hold table is searched on both engines at its four corners, its middle entry and two fixed points between grid points in both axes, each figure the largest over the pin's side conditions. Entries and the solver's direct searches between grid points are held to ngspice within 2% or 1 ps, and at the points between grid points the table's bilinear interpolation is held to ngspice's direct search within 5% or 2 ps. Every figure is an accuracy gate, and a miss fails the run.

The ngspice figures are served from the committed reference in `tests/cases/reference/L_tt`, made by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82 on a host whose ngspice DFFHQNx1 ledger bench took 3.37 s, after each deck of this run was held to its row by digest. The decks that `tests/cases/reference/sample.txt` lists ran on ngspice again in this run (reports/reference_L_tt.md).

## 1. Error over the allowed error

The table gives, per figure, how many points of all cells fall in each bin.

| Figure | Points | below 0.01 | 0.01 to 0.05 | 0.05 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| cell_rise | 64 | 59 | 5 | 0 | 0 | 0 | 0 | 0.014 |
| rise_transition | 64 | 52 | 12 | 0 | 0 | 0 | 0 | 0.049 |
| cell_fall | 64 | 58 | 6 | 0 | 0 | 0 | 0 | 0.015 |
| fall_transition | 64 | 45 | 17 | 2 | 0 | 0 | 0 | 0.066 |
| rise_power | 64 | 33 | 22 | 4 | 5 | 0 | 0 | 0.169 |
| fall_power | 64 | 30 | 28 | 1 | 5 | 0 | 0 | 0.202 |
| hidden_power | 579 | 129 | 243 | 138 | 69 | 0 | 0 | 0.390 |
| setup | 84 | 15 | 39 | 11 | 15 | 4 | 0 | 0.585 |
| hold | 98 | 25 | 52 | 10 | 8 | 3 | 0 | 0.827 |
| setup between | 24 | 2 | 3 | 3 | 16 | 0 | 0 | 0.437 |
| hold between | 28 | 0 | 8 | 5 | 15 | 0 | 0 | 0.377 |

## 2. Worst figure of each cell

| Cell | Figures | Worst | Error / allowed |
|---|---:|---|---:|
| DFFHQNx1_ASAP7_75t_L | 108 | CLK fall when !D & !QN hidden_power at 320 ps | 0.388 |
| DFFHQNx2_ASAP7_75t_L | 108 | CLK fall when !D & !QN hidden_power at 320 ps | 0.390 |
| DHLx1_ASAP7_75t_L | 156 | D setup_falling rise setup between at 6.2996 ps, 253.9842 ps | 0.361 |
| DLLx1_ASAP7_75t_L | 147 | D setup_rising fall setup at 5.0000 ps, 320.0000 ps | 0.514 |
| ICGx1_ASAP7_75t_L | 207 | ENA hold_rising rise hold at 320.0000 ps, 5.0000 ps | 0.827 |
| SDFHx1_ASAP7_75t_L | 471 | SE hold_rising rise hold at 320.0000 ps, 5.0000 ps | 0.528 |

## 3. Worst figure of each kind

- DHLx1_ASAP7_75t_L CLK rising_edge cell_rise at 40 ps, 5.76 fF (grid): solver 54.7506 ps, ngspice 54.7659 ps, error 0.0153 of 1.0953 allowed
- DHLx1_ASAP7_75t_L CLK rising_edge rise_transition at 5 ps, 0.72 fF (grid): solver 10.8044 ps, ngspice 10.8534 ps, error 0.0491 of 1.0000 allowed
- DFFHQNx2_ASAP7_75t_L CLK rising_edge cell_fall at 5 ps, 1.44 fF (grid): solver 45.0888 ps, ngspice 45.0735 ps, error 0.0153 of 1.0000 allowed
- ICGx1_ASAP7_75t_L CLK combinational fall_transition at 5 ps, 0.72 fF (grid): solver 6.8200 ps, ngspice 6.8858 ps, error 0.0657 of 1.0000 allowed
- DHLx1_ASAP7_75t_L D combinational rise_power at 5 ps, 46.08 fF (grid): solver 0.5323 fJ, ngspice 0.5305 fJ, error 0.0018 of 0.0106 allowed
- ICGx1_ASAP7_75t_L CLK combinational fall_power at 5 ps, 46.08 fF (grid): solver 1.0849 fJ, ngspice 1.0805 fJ, error 0.0044 of 0.0216 allowed
- DFFHQNx2_ASAP7_75t_L CLK fall when !D & !QN hidden_power at 320 ps (largest): solver 1.5935 fJ, ngspice 1.6061 fJ, error 0.0125 of 0.0321 allowed
- ICGx1_ASAP7_75t_L ENA setup_rising rise setup at 320.0000 ps, 5.0000 ps (corner): Liberty 42.0136 ps, ngspice 42.5988 ps, error 0.5852 of 1.0000 allowed
- ICGx1_ASAP7_75t_L ENA hold_rising rise hold at 320.0000 ps, 5.0000 ps (corner): Liberty -37.8890 ps, ngspice -38.7163 ps, error 0.8273 of 1.0000 allowed
- DLLx1_ASAP7_75t_L D setup_rising fall setup between at 6.2996 ps, 253.9842 ps (between): Liberty -14.5745 ps, ngspice -15.4476 ps, error 0.8731 of 2.0000 allowed
- ICGx1_ASAP7_75t_L ENA hold_rising rise hold between at 100.7937 ps, 15.8740 ps (between): Liberty -35.7810 ps, ngspice -36.5349 ps, error 0.7539 of 2.0000 allowed

## 4. Constraint tables between grid points

The table gives, for every written setup and hold table, the larger error of its interpolated value against ngspice's direct search at the two points between grid points, and the solver's direct search against ngspice's at the same points.

| Cell | Table | Interpolated, ps | Of allowed | Solver, ps | Of allowed |
|---|---|---:|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_L | D setup_rising rise | 0.210 | 0.105 | 0.058 | 0.058 |
| DFFHQNx1_ASAP7_75t_L | D hold_rising fall | 0.428 | 0.214 | 0.050 | 0.050 |
| DFFHQNx2_ASAP7_75t_L | D setup_rising rise | 0.226 | 0.113 | 0.026 | 0.026 |
| DFFHQNx2_ASAP7_75t_L | D hold_rising fall | 0.373 | 0.186 | 0.064 | 0.064 |
| DHLx1_ASAP7_75t_L | D setup_falling rise | 0.722 | 0.361 | 0.133 | 0.133 |
| DHLx1_ASAP7_75t_L | D setup_falling fall | 0.170 | 0.085 | 0.039 | 0.039 |
| DHLx1_ASAP7_75t_L | D hold_falling rise | 0.442 | 0.221 | 0.037 | 0.037 |
| DHLx1_ASAP7_75t_L | D hold_falling fall | 0.106 | 0.053 | 0.005 | 0.005 |
| DLLx1_ASAP7_75t_L | D setup_rising fall | 0.873 | 0.437 | 0.297 | 0.297 |
| DLLx1_ASAP7_75t_L | D hold_rising rise | 0.094 | 0.047 | 0.005 | 0.005 |
| DLLx1_ASAP7_75t_L | D hold_rising fall | 0.452 | 0.226 | 0.016 | 0.016 |
| ICGx1_ASAP7_75t_L | ENA setup_rising rise | 0.663 | 0.331 | 0.270 | 0.270 |
| ICGx1_ASAP7_75t_L | ENA setup_rising fall | 0.584 | 0.278 | 0.406 | 0.406 |
| ICGx1_ASAP7_75t_L | ENA hold_rising rise | 0.754 | 0.377 | 0.465 | 0.465 |
| ICGx1_ASAP7_75t_L | ENA hold_rising fall | 0.457 | 0.228 | 0.204 | 0.204 |
| ICGx1_ASAP7_75t_L | SE setup_rising rise | 0.554 | 0.265 | 0.438 | 0.438 |
| ICGx1_ASAP7_75t_L | SE setup_rising fall | 0.470 | 0.235 | 0.425 | 0.425 |
| ICGx1_ASAP7_75t_L | SE hold_rising rise | 0.894 | 0.303 | 0.413 | 0.413 |
| ICGx1_ASAP7_75t_L | SE hold_rising fall | 0.413 | 0.207 | 0.197 | 0.197 |
| SDFHx1_ASAP7_75t_L | D setup_rising fall | 0.697 | 0.349 | 0.056 | 0.056 |
| SDFHx1_ASAP7_75t_L | D hold_rising fall | 0.445 | 0.223 | 0.045 | 0.045 |
| SDFHx1_ASAP7_75t_L | SI setup_rising rise | 0.251 | 0.126 | 0.039 | 0.039 |
| SDFHx1_ASAP7_75t_L | SI setup_rising fall | 0.718 | 0.359 | 0.058 | 0.058 |
| SDFHx1_ASAP7_75t_L | SI hold_rising fall | 0.450 | 0.225 | 0.023 | 0.023 |
| SDFHx1_ASAP7_75t_L | SE hold_rising rise | 0.484 | 0.242 | 0.075 | 0.075 |
| SDFHx1_ASAP7_75t_L | SE hold_rising fall | 0.455 | 0.227 | 0.029 | 0.029 |

## 5. Misses

None.
