# Solver Liberty tables against ngspice, TT

Written by `charge-ledger all`. The Liberty is written from the solver. At eight points of each cell's own index, the four corners and the middle of the grid and three points between grid points in both axes, every arc is run on both engines, and each delay, slew and written energy of both output edges is held to the specification's limits for figures written to Liberty: 2% or 1 ps, and 2% or 0.01 fJ.

## 1. Worst figure of each cell

| Cell | Figures | Worst | Error / allowed |
|---|---:|---|---:|
| DFFHQNx1_ASAP7_75t_R | 48 | CLK rising_edge fall_power at 5 ps, 0.72 fF | 0.037 |
| DFFHQNx2_ASAP7_75t_R | 48 | CLK rising_edge rise_power at 226.27416997969522 ps, 8.145870119269027 fF | 0.044 |
| DHLx1_ASAP7_75t_R | 96 | D combinational rise_power at 5 ps, 46.08 fF | 0.177 |
| DLLx1_ASAP7_75t_R | 96 | D combinational rise_power at 5 ps, 46.08 fF | 0.153 |
| ICGx1_ASAP7_75t_R | 48 | CLK combinational fall_power at 5 ps, 46.08 fF | 0.199 |
| SDFHx1_ASAP7_75t_R | 48 | CLK rising_edge fall_power at 5 ps, 46.08 fF | 0.041 |

## 2. Worst figure of each kind

- DLLx1_ASAP7_75t_R CLK falling_edge cell_rise at 5 ps, 0.72 fF (grid): solver 29.4292 ps, ngspice 29.4068 ps, error 0.0224 of 1.0000 allowed
- DHLx1_ASAP7_75t_R CLK rising_edge rise_transition at 320 ps, 0.72 fF (grid): solver 12.5547 ps, ngspice 12.5960 ps, error 0.0413 of 1.0000 allowed
- SDFHx1_ASAP7_75t_R CLK rising_edge cell_fall at 5 ps, 0.72 fF (grid): solver 50.0642 ps, ngspice 50.0418 ps, error 0.0224 of 1.0008 allowed
- DHLx1_ASAP7_75t_R CLK rising_edge fall_transition at 320 ps, 0.72 fF (grid): solver 13.0339 ps, ngspice 13.0696 ps, error 0.0357 of 1.0000 allowed
- DHLx1_ASAP7_75t_R D combinational rise_power at 5 ps, 46.08 fF (grid): solver 0.5081 fJ, ngspice 0.5064 fJ, error 0.0018 of 0.0101 allowed
- ICGx1_ASAP7_75t_R CLK combinational fall_power at 5 ps, 46.08 fF (grid): solver 1.0656 fJ, ngspice 1.0614 fJ, error 0.0042 of 0.0212 allowed

## 3. Misses

None.
