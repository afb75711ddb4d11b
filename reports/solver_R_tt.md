# Solver against ngspice, TT

Written by `charge-ledger solver-proof --corner tt --flavour R`. The solver reads the kit's INVx1 with its parasitics through the nom parser and the device tables of `charge-ledger sweep`. ngspice runs the same bench from `decks/inverter.sp` on the converted kit netlist at reltol 1e-4, abstol 1e-10 A and a 0.25 ps step. The solver runs charge-based trapezoidal integration with reltol 1e-4, vntol 1e-6 V, abstol 1e-12 A, a charge tolerance of 1e-3 of each node's charge plus 1e-18 C a step, and a 1 ps step cap. The points are fixed in `tests/cases/solver_points.txt`. The ten input biases of the transfer curve lie off the 10 mV grid of the device tables, six of them within 60 mV of the switching point. The six slew and load pairs each lie between two points of the kit's 7 by 7 index on both axes and on no ledger, constraint or hidden-power grid, and two of them, with the chain's point, repeat the points of the throwaway prototype of the method. Every figure is an accuracy gate, and a miss fails the run.

## 1. Transfer curve

The output of INVx1 at each input bias is held to 5% or 2 mV.

| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |
|---|---|---:|---:|---:|---:|---:|
| Vin 0.0137 V | Vout | 699.9998 mV | 699.9998 mV | 0.0000 mV | 35.0000 mV | 0.000 |
| Vin 0.1523 V | Vout | 699.9651 mV | 699.9651 mV | 0.0000 mV | 34.9983 mV | 0.000 |
| Vin 0.2718 V | Vout | 695.3207 mV | 695.3190 mV | 0.0017 mV | 34.7660 mV | 0.000 |
| Vin 0.3051 V | Vout | 682.1147 mV | 682.1145 mV | 0.0002 mV | 34.1057 mV | 0.000 |
| Vin 0.3314 V | Vout | 640.1713 mV | 640.1682 mV | 0.0032 mV | 32.0086 mV | 0.000 |
| Vin 0.3472 V | Vout | 359.6377 mV | 359.6402 mV | 0.0025 mV | 17.9819 mV | 0.000 |
| Vin 0.3689 V | Vout | 39.3495 mV | 39.3487 mV | 0.0008 mV | 2.0000 mV | 0.000 |
| Vin 0.4123 V | Vout | 7.7464 mV | 7.7457 mV | 0.0007 mV | 2.0000 mV | 0.000 |
| Vin 0.5317 V | Vout | 0.0868 mV | 0.0867 mV | 0.0001 mV | 2.0000 mV | 0.000 |
| Vin 0.6871 V | Vout | 0.0002 mV | 0.0002 mV | 0.0000 mV | 2.0000 mV | 0.000 |

## 2. Inverter edges

Delay and slew are held to 5% or 2 ps, the VDD charge of each output edge to 5% or 0.15 fC and its peak current to 5% or 2 uA. A rising input gives tphl and tf, a falling input tplh and tr.

| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |
|---|---|---:|---:|---:|---:|---:|
| 7.3 ps, 0.93 fF | tphl | 7.4529 ps | 7.4573 ps | 0.0044 ps | 2.0000 ps | 0.002 |
| 7.3 ps, 0.93 fF | tplh | 8.3326 ps | 8.3444 ps | 0.0118 ps | 2.0000 ps | 0.006 |
| 7.3 ps, 0.93 fF | tf | 8.4465 ps | 8.4981 ps | 0.0516 ps | 2.0000 ps | 0.026 |
| 7.3 ps, 0.93 fF | tr | 10.7677 ps | 10.7964 ps | 0.0287 ps | 2.0000 ps | 0.014 |
| 7.3 ps, 0.93 fF | q_vdd fall | -0.0702 fC | -0.0694 fC | 0.0008 fC | 0.1500 fC | 0.006 |
| 7.3 ps, 0.93 fF | q_vdd rise | 0.9947 fC | 0.9956 fC | 0.0008 fC | 0.1500 fC | 0.005 |
| 7.3 ps, 0.93 fF | i_peak fall | 0.0988 uA | 0.0012 uA | 0.0975 uA | 2.0000 uA | 0.049 |
| 7.3 ps, 0.93 fF | i_peak rise | 98.3447 uA | 98.3223 uA | 0.0225 uA | 4.9172 uA | 0.005 |
| 13.7 ps, 1.37 fF | tphl | 10.9472 ps | 10.9488 ps | 0.0016 ps | 2.0000 ps | 0.001 |
| 13.7 ps, 1.37 fF | tplh | 12.1581 ps | 12.1620 ps | 0.0039 ps | 2.0000 ps | 0.002 |
| 13.7 ps, 1.37 fF | tf | 12.0846 ps | 12.1278 ps | 0.0432 ps | 2.0000 ps | 0.022 |
| 13.7 ps, 1.37 fF | tr | 15.1959 ps | 15.2399 ps | 0.0440 ps | 2.0000 ps | 0.022 |
| 13.7 ps, 1.37 fF | q_vdd fall | -0.0746 fC | -0.0740 fC | 0.0006 fC | 0.1500 fC | 0.004 |
| 13.7 ps, 1.37 fF | q_vdd rise | 1.2981 fC | 1.2989 fC | 0.0008 fC | 0.1500 fC | 0.005 |
| 13.7 ps, 1.37 fF | i_peak fall | 0.0481 uA | 0.0167 uA | 0.0314 uA | 2.0000 uA | 0.016 |
| 13.7 ps, 1.37 fF | i_peak rise | 91.2045 uA | 91.2023 uA | 0.0022 uA | 4.5602 uA | 0.000 |
| 27.1 ps, 3.31 fF | tphl | 21.8433 ps | 21.8442 ps | 0.0009 ps | 2.0000 ps | 0.000 |
| 27.1 ps, 3.31 fF | tplh | 24.4169 ps | 24.4167 ps | 0.0002 ps | 2.0000 ps | 0.000 |
| 27.1 ps, 3.31 fF | tf | 26.3388 ps | 26.3730 ps | 0.0342 ps | 2.0000 ps | 0.017 |
| 27.1 ps, 3.31 fF | tr | 33.1085 ps | 33.1280 ps | 0.0195 ps | 2.0000 ps | 0.010 |
| 27.1 ps, 3.31 fF | q_vdd fall | -0.0711 fC | -0.0705 fC | 0.0006 fC | 0.1500 fC | 0.004 |
| 27.1 ps, 3.31 fF | q_vdd rise | 2.6600 fC | 2.6606 fC | 0.0006 fC | 0.1500 fC | 0.004 |
| 27.1 ps, 3.31 fF | i_peak fall | 0.0211 uA | 0.0092 uA | 0.0119 uA | 2.0000 uA | 0.006 |
| 27.1 ps, 3.31 fF | i_peak rise | 88.9974 uA | 88.9939 uA | 0.0035 uA | 4.4499 uA | 0.001 |
| 57.3 ps, 6.1 fF | tphl | 40.9253 ps | 40.9284 ps | 0.0030 ps | 2.0463 ps | 0.001 |
| 57.3 ps, 6.1 fF | tplh | 45.5295 ps | 45.5326 ps | 0.0031 ps | 2.2765 ps | 0.001 |
| 57.3 ps, 6.1 fF | tf | 48.5838 ps | 48.6056 ps | 0.0219 ps | 2.4292 ps | 0.009 |
| 57.3 ps, 6.1 fF | tr | 60.4942 ps | 60.5112 ps | 0.0170 ps | 3.0247 ps | 0.006 |
| 57.3 ps, 6.1 fF | q_vdd fall | -0.0709 fC | -0.0705 fC | 0.0004 fC | 0.1500 fC | 0.002 |
| 57.3 ps, 6.1 fF | q_vdd rise | 4.6137 fC | 4.6143 fC | 0.0006 fC | 0.2307 fC | 0.002 |
| 57.3 ps, 6.1 fF | i_peak fall | 0.0094 uA | 0.0040 uA | 0.0055 uA | 2.0000 uA | 0.003 |
| 57.3 ps, 6.1 fF | i_peak rise | 85.2763 uA | 85.2753 uA | 0.0010 uA | 4.2638 uA | 0.000 |
| 113 ps, 17.9 fF | tphl | 98.8952 ps | 98.8956 ps | 0.0004 ps | 4.9448 ps | 0.000 |
| 113 ps, 17.9 fF | tplh | 111.5602 ps | 111.5615 ps | 0.0013 ps | 5.5780 ps | 0.000 |
| 113 ps, 17.9 fF | tf | 131.5398 ps | 131.5476 ps | 0.0078 ps | 6.5770 ps | 0.001 |
| 113 ps, 17.9 fF | tr | 165.9744 ps | 165.9804 ps | 0.0060 ps | 8.2987 ps | 0.001 |
| 113 ps, 17.9 fF | q_vdd fall | -0.0616 fC | -0.0615 fC | 0.0002 fC | 0.1500 fC | 0.001 |
| 113 ps, 17.9 fF | q_vdd rise | 12.8839 fC | 12.8842 fC | 0.0003 fC | 0.6442 fC | 0.000 |
| 113 ps, 17.9 fF | i_peak fall | 0.0046 uA | 0.0023 uA | 0.0023 uA | 2.0000 uA | 0.001 |
| 113 ps, 17.9 fF | i_peak rise | 88.4162 uA | 88.4165 uA | 0.0003 uA | 4.4208 uA | 0.000 |
| 231 ps, 37.4 fF | tphl | 202.8461 ps | 202.8466 ps | 0.0005 ps | 10.1423 ps | 0.000 |
| 231 ps, 37.4 fF | tplh | 229.0116 ps | 229.0123 ps | 0.0007 ps | 11.4506 ps | 0.000 |
| 231 ps, 37.4 fF | tf | 272.5994 ps | 272.6019 ps | 0.0025 ps | 13.6300 ps | 0.000 |
| 231 ps, 37.4 fF | tr | 343.9692 ps | 343.9720 ps | 0.0028 ps | 17.1985 ps | 0.000 |
| 231 ps, 37.4 fF | q_vdd fall | -0.0534 fC | -0.0534 fC | 0.0001 fC | 0.1500 fC | 0.001 |
| 231 ps, 37.4 fF | q_vdd rise | 26.5434 fC | 26.5435 fC | 0.0001 fC | 1.3272 fC | 0.000 |
| 231 ps, 37.4 fF | i_peak fall | 0.0862 uA | 0.0863 uA | 0.0001 uA | 2.0000 uA | 0.000 |
| 231 ps, 37.4 fF | i_peak rise | 88.1706 uA | 88.1707 uA | 0.0001 uA | 4.4085 uA | 0.000 |

## 3. Five-stage chain

Each stage's delay, from its input's 50% point to its output's, and the whole chain are held to 5% or 2 ps.

| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |
|---|---|---:|---:|---:|---:|---:|
| chain, 23 ps, 2.48 fF | stage 1, input rise | 9.4026 ps | 9.3972 ps | 0.0053 ps | 2.0000 ps | 0.003 |
| chain, 23 ps, 2.48 fF | stage 2, input rise | 6.5905 ps | 6.5954 ps | 0.0049 ps | 2.0000 ps | 0.002 |
| chain, 23 ps, 2.48 fF | stage 3, input rise | 6.2898 ps | 6.2944 ps | 0.0046 ps | 2.0000 ps | 0.002 |
| chain, 23 ps, 2.48 fF | stage 4, input rise | 6.4700 ps | 6.4874 ps | 0.0174 ps | 2.0000 ps | 0.009 |
| chain, 23 ps, 2.48 fF | stage 5, input rise | 13.8176 ps | 13.7984 ps | 0.0192 ps | 2.0000 ps | 0.010 |
| chain, 23 ps, 2.48 fF | total, input rise | 42.5705 ps | 42.5728 ps | 0.0023 ps | 2.1285 ps | 0.001 |
| chain, 23 ps, 2.48 fF | stage 1, input fall | 10.3742 ps | 10.3774 ps | 0.0031 ps | 2.0000 ps | 0.002 |
| chain, 23 ps, 2.48 fF | stage 2, input fall | 6.5198 ps | 6.5106 ps | 0.0092 ps | 2.0000 ps | 0.005 |
| chain, 23 ps, 2.48 fF | stage 3, input fall | 6.3647 ps | 6.3786 ps | 0.0139 ps | 2.0000 ps | 0.007 |
| chain, 23 ps, 2.48 fF | stage 4, input fall | 6.3727 ps | 6.3646 ps | 0.0082 ps | 2.0000 ps | 0.004 |
| chain, 23 ps, 2.48 fF | stage 5, input fall | 15.1264 ps | 15.1317 ps | 0.0052 ps | 2.0000 ps | 0.003 |
| chain, 23 ps, 2.48 fF | total, input fall | 44.7579 ps | 44.7628 ps | 0.0049 ps | 2.2379 ps | 0.002 |

## 4. Hand calculation

At 27.1 ps, 3.31 to 13.31 fF, the solver's extra VDD charge of the output rise is 7.0191 fC against the load's growth times VDD of 7.0000 fC, an error of 0.27% where 5% is allowed.

## 5. Speed

Wall time of one run on one core each, measured in the run that wrote this report. It is a benchmark, not a test.

| Bench | ngspice | Solver | Ratio |
|---|---:|---:|---:|
| Five-stage chain | 0.874 s | 0.054 s | 16.2 |
| DFFHQNx1 001>100, ledger bench | 3.613 s | 0.234 s | 15.5 |

ngspice runs the ledger bench at its 0.25 ps step. The solver ran the same deck text in 465 accepted steps and 1934 Newton iterations, with its step rules of the figure windows in the energy window and a 25 ps cap before it. Its VDD charge over the window is 3.1702 fC against ngspice's 3.1705 fC; the ledger comparison entry by entry belongs to the solver ledger and is not judged here.
