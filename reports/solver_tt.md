# Solver against ngspice, TT

Written by `charge-ledger solver-proof --corner tt`. The solver reads the kit's INVx1 with its parasitics through the nom parser and the device tables of `charge-ledger sweep`. ngspice runs the same bench from `decks/inverter.sp` on the converted kit netlist at reltol 1e-4, abstol 1e-10 A and a 0.25 ps step. The solver runs charge-based trapezoidal integration with reltol 1e-4, vntol 1e-6 V, abstol 1e-12 A, a charge tolerance of 1e-3 of each node's charge plus 1e-18 C a step, and a 1 ps step cap. The points are fixed in `tests/cases/solver_points.txt`. The ten input biases of the transfer curve lie off the 10 mV grid of the device tables, six of them within 60 mV of the switching point. The six slew and load pairs each lie between two points of the kit's 7 by 7 index on both axes and on no ledger, constraint or hidden-power grid, and two of them, with the chain's point, repeat the points of the throwaway prototype of the method. Every figure is an accuracy gate, and a miss fails the run.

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
| 7.3 ps, 0.93 fF | tphl | 7.4529 ps | 7.4422 ps | 0.0108 ps | 2.0000 ps | 0.005 |
| 7.3 ps, 0.93 fF | tplh | 8.3326 ps | 8.3229 ps | 0.0097 ps | 2.0000 ps | 0.005 |
| 7.3 ps, 0.93 fF | tf | 8.4465 ps | 8.4587 ps | 0.0122 ps | 2.0000 ps | 0.006 |
| 7.3 ps, 0.93 fF | tr | 10.7677 ps | 10.8131 ps | 0.0454 ps | 2.0000 ps | 0.023 |
| 7.3 ps, 0.93 fF | q_vdd fall | -0.0702 fC | -0.0693 fC | 0.0009 fC | 0.1500 fC | 0.006 |
| 7.3 ps, 0.93 fF | q_vdd rise | 0.9947 fC | 0.9956 fC | 0.0008 fC | 0.1500 fC | 0.005 |
| 7.3 ps, 0.93 fF | i_peak fall | 0.0988 uA | 0.1109 uA | 0.0122 uA | 2.0000 uA | 0.006 |
| 7.3 ps, 0.93 fF | i_peak rise | 98.3447 uA | 98.1361 uA | 0.2086 uA | 4.9172 uA | 0.042 |
| 13.7 ps, 1.37 fF | tphl | 10.9472 ps | 10.9473 ps | 0.0001 ps | 2.0000 ps | 0.000 |
| 13.7 ps, 1.37 fF | tplh | 12.1581 ps | 12.1569 ps | 0.0012 ps | 2.0000 ps | 0.001 |
| 13.7 ps, 1.37 fF | tf | 12.0846 ps | 12.1428 ps | 0.0582 ps | 2.0000 ps | 0.029 |
| 13.7 ps, 1.37 fF | tr | 15.1959 ps | 15.2288 ps | 0.0329 ps | 2.0000 ps | 0.016 |
| 13.7 ps, 1.37 fF | q_vdd fall | -0.0746 fC | -0.0740 fC | 0.0007 fC | 0.1500 fC | 0.004 |
| 13.7 ps, 1.37 fF | q_vdd rise | 1.2981 fC | 1.2989 fC | 0.0007 fC | 0.1500 fC | 0.005 |
| 13.7 ps, 1.37 fF | i_peak fall | 0.0481 uA | 0.0403 uA | 0.0078 uA | 2.0000 uA | 0.004 |
| 13.7 ps, 1.37 fF | i_peak rise | 91.2045 uA | 91.1974 uA | 0.0071 uA | 4.5602 uA | 0.002 |
| 27.1 ps, 3.31 fF | tphl | 21.8433 ps | 21.8451 ps | 0.0017 ps | 2.0000 ps | 0.001 |
| 27.1 ps, 3.31 fF | tplh | 24.4169 ps | 24.4195 ps | 0.0026 ps | 2.0000 ps | 0.001 |
| 27.1 ps, 3.31 fF | tf | 26.3388 ps | 26.3659 ps | 0.0270 ps | 2.0000 ps | 0.014 |
| 27.1 ps, 3.31 fF | tr | 33.1085 ps | 33.1292 ps | 0.0207 ps | 2.0000 ps | 0.010 |
| 27.1 ps, 3.31 fF | q_vdd fall | -0.0711 fC | -0.0706 fC | 0.0005 fC | 0.1500 fC | 0.004 |
| 27.1 ps, 3.31 fF | q_vdd rise | 2.6600 fC | 2.6608 fC | 0.0008 fC | 0.1500 fC | 0.005 |
| 27.1 ps, 3.31 fF | i_peak fall | 0.0211 uA | 0.0144 uA | 0.0068 uA | 2.0000 uA | 0.003 |
| 27.1 ps, 3.31 fF | i_peak rise | 88.9974 uA | 88.9972 uA | 0.0002 uA | 4.4499 uA | 0.000 |
| 57.3 ps, 6.1 fF | tphl | 40.9253 ps | 40.9287 ps | 0.0034 ps | 2.0463 ps | 0.002 |
| 57.3 ps, 6.1 fF | tplh | 45.5295 ps | 45.5347 ps | 0.0052 ps | 2.2765 ps | 0.002 |
| 57.3 ps, 6.1 fF | tf | 48.5838 ps | 48.6041 ps | 0.0204 ps | 2.4292 ps | 0.008 |
| 57.3 ps, 6.1 fF | tr | 60.4942 ps | 60.5137 ps | 0.0195 ps | 3.0247 ps | 0.006 |
| 57.3 ps, 6.1 fF | q_vdd fall | -0.0709 fC | -0.0705 fC | 0.0004 fC | 0.1500 fC | 0.002 |
| 57.3 ps, 6.1 fF | q_vdd rise | 4.6137 fC | 4.6144 fC | 0.0007 fC | 0.2307 fC | 0.003 |
| 57.3 ps, 6.1 fF | i_peak fall | 0.0094 uA | 0.0050 uA | 0.0045 uA | 2.0000 uA | 0.002 |
| 57.3 ps, 6.1 fF | i_peak rise | 85.2763 uA | 85.2750 uA | 0.0012 uA | 4.2638 uA | 0.000 |
| 113 ps, 17.9 fF | tphl | 98.8952 ps | 98.8958 ps | 0.0006 ps | 4.9448 ps | 0.000 |
| 113 ps, 17.9 fF | tplh | 111.5602 ps | 111.5610 ps | 0.0008 ps | 5.5780 ps | 0.000 |
| 113 ps, 17.9 fF | tf | 131.5398 ps | 131.5467 ps | 0.0069 ps | 6.5770 ps | 0.001 |
| 113 ps, 17.9 fF | tr | 165.9744 ps | 165.9812 ps | 0.0068 ps | 8.2987 ps | 0.001 |
| 113 ps, 17.9 fF | q_vdd fall | -0.0616 fC | -0.0615 fC | 0.0002 fC | 0.1500 fC | 0.001 |
| 113 ps, 17.9 fF | q_vdd rise | 12.8839 fC | 12.8842 fC | 0.0003 fC | 0.6442 fC | 0.000 |
| 113 ps, 17.9 fF | i_peak fall | 0.0046 uA | 0.0026 uA | 0.0020 uA | 2.0000 uA | 0.001 |
| 113 ps, 17.9 fF | i_peak rise | 88.4162 uA | 88.4158 uA | 0.0004 uA | 4.4208 uA | 0.000 |
| 231 ps, 37.4 fF | tphl | 202.8461 ps | 202.8466 ps | 0.0005 ps | 10.1423 ps | 0.000 |
| 231 ps, 37.4 fF | tplh | 229.0116 ps | 229.0123 ps | 0.0007 ps | 11.4506 ps | 0.000 |
| 231 ps, 37.4 fF | tf | 272.5994 ps | 272.6027 ps | 0.0033 ps | 13.6300 ps | 0.000 |
| 231 ps, 37.4 fF | tr | 343.9692 ps | 343.9729 ps | 0.0037 ps | 17.1985 ps | 0.000 |
| 231 ps, 37.4 fF | q_vdd fall | -0.0534 fC | -0.0534 fC | 0.0001 fC | 0.1500 fC | 0.001 |
| 231 ps, 37.4 fF | q_vdd rise | 26.5434 fC | 26.5435 fC | 0.0001 fC | 1.3272 fC | 0.000 |
| 231 ps, 37.4 fF | i_peak fall | 0.0862 uA | 0.0863 uA | 0.0001 uA | 2.0000 uA | 0.000 |
| 231 ps, 37.4 fF | i_peak rise | 88.1706 uA | 88.1707 uA | 0.0001 uA | 4.4085 uA | 0.000 |

## 3. Five-stage chain

Each stage's delay, from its input's 50% point to its output's, and the whole chain are held to 5% or 2 ps.

| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |
|---|---|---:|---:|---:|---:|---:|
| chain, 23 ps, 2.48 fF | stage 1, input rise | 9.4026 ps | 9.3937 ps | 0.0089 ps | 2.0000 ps | 0.004 |
| chain, 23 ps, 2.48 fF | stage 2, input rise | 6.5905 ps | 6.6303 ps | 0.0398 ps | 2.0000 ps | 0.020 |
| chain, 23 ps, 2.48 fF | stage 3, input rise | 6.2898 ps | 6.2848 ps | 0.0049 ps | 2.0000 ps | 0.002 |
| chain, 23 ps, 2.48 fF | stage 4, input rise | 6.4700 ps | 6.4926 ps | 0.0226 ps | 2.0000 ps | 0.011 |
| chain, 23 ps, 2.48 fF | stage 5, input rise | 13.8176 ps | 13.8065 ps | 0.0111 ps | 2.0000 ps | 0.006 |
| chain, 23 ps, 2.48 fF | total, input rise | 42.5705 ps | 42.6080 ps | 0.0375 ps | 2.1285 ps | 0.018 |
| chain, 23 ps, 2.48 fF | stage 1, input fall | 10.3742 ps | 10.3754 ps | 0.0012 ps | 2.0000 ps | 0.001 |
| chain, 23 ps, 2.48 fF | stage 2, input fall | 6.5198 ps | 6.5251 ps | 0.0053 ps | 2.0000 ps | 0.003 |
| chain, 23 ps, 2.48 fF | stage 3, input fall | 6.3647 ps | 6.3865 ps | 0.0218 ps | 2.0000 ps | 0.011 |
| chain, 23 ps, 2.48 fF | stage 4, input fall | 6.3727 ps | 6.3681 ps | 0.0047 ps | 2.0000 ps | 0.002 |
| chain, 23 ps, 2.48 fF | stage 5, input fall | 15.1264 ps | 15.1321 ps | 0.0057 ps | 2.0000 ps | 0.003 |
| chain, 23 ps, 2.48 fF | total, input fall | 44.7579 ps | 44.7872 ps | 0.0292 ps | 2.2379 ps | 0.013 |

## 4. Hand calculation

At 27.1 ps, 3.31 to 13.31 fF, the solver's extra VDD charge of the output rise is 7.0189 fC against the load's growth times VDD of 7.0000 fC, an error of 0.27% where 5% is allowed.

## 5. Speed

Wall time of one run on one core each, measured in the run that wrote this report. It is a benchmark, not a test.

| Bench | ngspice | Solver | Ratio |
|---|---:|---:|---:|
| Five-stage chain | 0.490 s | 0.079 s | 6.2 |
| DFFHQNx1 001>100, ledger bench | 1.623 s | 0.408 s | 4.0 |

ngspice runs the ledger bench at its 0.25 ps step. The solver took 420 accepted steps and 1373 Newton iterations on 504 unknowns, with its 1 ps cap in the energy window and 10 ps before it. Its VDD charge over the window is 3.1706 fC against ngspice's 3.1705 fC; the ledger comparison entry by entry belongs to the solver ledger and is not judged here.
