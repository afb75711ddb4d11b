# Solver Liberty tables against ngspice, TT

Written by `charge-ledger all`. The Liberty is written from the solver. At five points of each cell's own index, three on the grid and two between grid points in both axes, every arc is run on both engines, and each delay, slew and written energy of both output edges is held to the specification's limits for figures written to Liberty: 2% or 1 ps, and 2% or 0.01 fJ.

## 1. Worst figure of each cell

| Cell | Figures | Worst | Error / allowed |
|---|---:|---|---:|
| DFFHQNx1_ASAP7_75t_R | 30 | CLK rising_edge fall_power at 320 ps, 46.08 fF | 0.191 |
| DFFHQNx2_ASAP7_75t_R | 30 | CLK rising_edge rise_power at 320 ps, 92.16 fF | 0.149 |
| DHLx1_ASAP7_75t_R | 60 | CLK rising_edge fall_power at 320 ps, 46.08 fF | 0.403 |
| DLLx1_ASAP7_75t_R | 60 | CLK falling_edge fall_power at 320 ps, 46.08 fF | 0.302 |

## 2. Worst figure of each kind

- DHLx1_ASAP7_75t_R CLK rising_edge cell_rise at 113.13708498984761 ps, 16.291740238538054 fF (between): solver 126.3713 ps, ngspice 126.4346 ps, error 0.0633 of 2.5287 allowed
- DLLx1_ASAP7_75t_R D combinational rise_transition at 5 ps, 0.72 fF (grid): solver 12.6295 ps, ngspice 12.6666 ps, error 0.0371 of 1.0000 allowed
- DLLx1_ASAP7_75t_R CLK falling_edge cell_fall at 5 ps, 0.72 fF (grid): solver 43.7819 ps, ngspice 43.7604 ps, error 0.0215 of 1.0000 allowed
- DLLx1_ASAP7_75t_R D combinational fall_transition at 5 ps, 0.72 fF (grid): solver 11.8518 ps, ngspice 11.8873 ps, error 0.0355 of 1.0000 allowed
- DHLx1_ASAP7_75t_R CLK rising_edge rise_power at 320 ps, 46.08 fF (grid): solver 0.9431 fJ, ngspice 0.9480 fJ, error 0.0049 of 0.0190 allowed
- DHLx1_ASAP7_75t_R CLK rising_edge fall_power at 320 ps, 46.08 fF (grid): solver 0.9981 fJ, ngspice 1.0062 fJ, error 0.0081 of 0.0201 allowed

## 3. Misses

None.
