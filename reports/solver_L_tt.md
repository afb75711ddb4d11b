# Solver against ngspice, TT

Written by `charge-ledger solver-proof --corner tt --flavour L`. The solver reads the kit's INVx1 with its parasitics through the nom parser and the device tables of `charge-ledger sweep`. ngspice runs the same bench from `decks/inverter.sp` on the converted kit netlist at reltol 1e-4, abstol 1e-10 A and a 0.25 ps step. The solver runs charge-based trapezoidal integration with reltol 1e-4, vntol 1e-6 V, abstol 1e-12 A, a charge tolerance of 1e-3 of each node's charge plus 1e-18 C a step, and a 1 ps step cap. The points are fixed in `tests/cases/solver_points.txt`. The ten input biases of the transfer curve lie off the 10 mV grid of the device tables, six of them within 60 mV of the switching point. The six slew and load pairs each lie between two points of the kit's 7 by 7 index on both axes and on no ledger, constraint or hidden-power grid, and two of them, with the chain's point, repeat the points of the throwaway prototype of the method. Every figure is an accuracy gate, and a miss fails the run.

## 1. Transfer curve

The output of INVx1 at each input bias is held to 5% or 2 mV.

| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |
|---|---|---:|---:|---:|---:|---:|
| Vin 0.0137 V | Vout | 699.9983 mV | 699.9983 mV | 0.0000 mV | 34.9999 mV | 0.000 |
| Vin 0.1523 V | Vout | 699.6384 mV | 699.6382 mV | 0.0002 mV | 34.9819 mV | 0.000 |
| Vin 0.2718 V | Vout | 675.5050 mV | 675.5046 mV | 0.0005 mV | 33.7753 mV | 0.000 |
| Vin 0.3051 V | Vout | 635.3286 mV | 635.3343 mV | 0.0057 mV | 31.7664 mV | 0.000 |
| Vin 0.3314 V | Vout | 477.5166 mV | 477.5312 mV | 0.0147 mV | 23.8758 mV | 0.001 |
| Vin 0.3472 V | Vout | 132.9218 mV | 132.9078 mV | 0.0140 mV | 6.6461 mV | 0.002 |
| Vin 0.3689 V | Vout | 53.8676 mV | 53.8681 mV | 0.0005 mV | 2.6934 mV | 0.000 |
| Vin 0.4123 V | Vout | 18.8892 mV | 18.8890 mV | 0.0001 mV | 2.0000 mV | 0.000 |
| Vin 0.5317 V | Vout | 0.6053 mV | 0.6050 mV | 0.0003 mV | 2.0000 mV | 0.000 |
| Vin 0.6871 V | Vout | 0.0016 mV | 0.0016 mV | 0.0000 mV | 2.0000 mV | 0.000 |

## 2. Inverter edges

Delay and slew are held to 5% or 2 ps, the VDD charge of each output edge to 5% or 0.15 fC and its peak current to 5% or 2 uA. A rising input gives tphl and tf, a falling input tplh and tr.

| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |
|---|---|---:|---:|---:|---:|---:|
| 7.3 ps, 0.93 fF | tphl | 6.1593 ps | 6.1631 ps | 0.0038 ps | 2.0000 ps | 0.002 |
| 7.3 ps, 0.93 fF | tplh | 6.9044 ps | 6.9186 ps | 0.0142 ps | 2.0000 ps | 0.007 |
| 7.3 ps, 0.93 fF | tf | 7.5847 ps | 7.5984 ps | 0.0137 ps | 2.0000 ps | 0.007 |
| 7.3 ps, 0.93 fF | tr | 9.4251 ps | 9.4363 ps | 0.0112 ps | 2.0000 ps | 0.006 |
| 7.3 ps, 0.93 fF | q_vdd fall | -0.0776 fC | -0.0768 fC | 0.0008 fC | 0.1500 fC | 0.006 |
| 7.3 ps, 0.93 fF | q_vdd rise | 1.0001 fC | 1.0007 fC | 0.0006 fC | 0.1500 fC | 0.004 |
| 7.3 ps, 0.93 fF | i_peak fall | 0.0892 uA | 0.0032 uA | 0.0860 uA | 2.0000 uA | 0.043 |
| 7.3 ps, 0.93 fF | i_peak rise | 113.9964 uA | 113.9315 uA | 0.0649 uA | 5.6998 uA | 0.011 |
| 13.7 ps, 1.37 fF | tphl | 9.0275 ps | 9.0300 ps | 0.0025 ps | 2.0000 ps | 0.001 |
| 13.7 ps, 1.37 fF | tplh | 10.1164 ps | 10.1247 ps | 0.0083 ps | 2.0000 ps | 0.004 |
| 13.7 ps, 1.37 fF | tf | 11.1414 ps | 11.1869 ps | 0.0455 ps | 2.0000 ps | 0.023 |
| 13.7 ps, 1.37 fF | tr | 13.5781 ps | 13.5981 ps | 0.0201 ps | 2.0000 ps | 0.010 |
| 13.7 ps, 1.37 fF | q_vdd fall | -0.0777 fC | -0.0769 fC | 0.0008 fC | 0.1500 fC | 0.005 |
| 13.7 ps, 1.37 fF | q_vdd rise | 1.3087 fC | 1.3098 fC | 0.0011 fC | 0.1500 fC | 0.007 |
| 13.7 ps, 1.37 fF | i_peak fall | 0.0451 uA | 0.0164 uA | 0.0287 uA | 2.0000 uA | 0.014 |
| 13.7 ps, 1.37 fF | i_peak rise | 102.8706 uA | 102.8693 uA | 0.0013 uA | 5.1435 uA | 0.000 |
| 27.1 ps, 3.31 fF | tphl | 17.9984 ps | 18.0017 ps | 0.0033 ps | 2.0000 ps | 0.002 |
| 27.1 ps, 3.31 fF | tplh | 20.3265 ps | 20.3323 ps | 0.0057 ps | 2.0000 ps | 0.003 |
| 27.1 ps, 3.31 fF | tf | 24.0379 ps | 24.0711 ps | 0.0332 ps | 2.0000 ps | 0.017 |
| 27.1 ps, 3.31 fF | tr | 29.3147 ps | 29.3399 ps | 0.0253 ps | 2.0000 ps | 0.013 |
| 27.1 ps, 3.31 fF | q_vdd fall | -0.0670 fC | -0.0663 fC | 0.0007 fC | 0.1500 fC | 0.005 |
| 27.1 ps, 3.31 fF | q_vdd rise | 2.6793 fC | 2.6802 fC | 0.0009 fC | 0.1500 fC | 0.006 |
| 27.1 ps, 3.31 fF | i_peak fall | 0.0201 uA | 0.0097 uA | 0.0104 uA | 2.0000 uA | 0.005 |
| 27.1 ps, 3.31 fF | i_peak rise | 101.0348 uA | 101.0343 uA | 0.0005 uA | 5.0517 uA | 0.000 |
| 57.3 ps, 6.1 fF | tphl | 33.5704 ps | 33.5700 ps | 0.0004 ps | 2.0000 ps | 0.000 |
| 57.3 ps, 6.1 fF | tplh | 37.9878 ps | 37.9970 ps | 0.0092 ps | 2.0000 ps | 0.005 |
| 57.3 ps, 6.1 fF | tf | 44.8542 ps | 44.8786 ps | 0.0244 ps | 2.2427 ps | 0.011 |
| 57.3 ps, 6.1 fF | tr | 54.0010 ps | 54.0222 ps | 0.0212 ps | 2.7001 ps | 0.008 |
| 57.3 ps, 6.1 fF | q_vdd fall | -0.0458 fC | -0.0453 fC | 0.0004 fC | 0.1500 fC | 0.003 |
| 57.3 ps, 6.1 fF | q_vdd rise | 4.6585 fC | 4.6596 fC | 0.0011 fC | 0.2329 fC | 0.005 |
| 57.3 ps, 6.1 fF | i_peak fall | 1.3988 uA | 1.3994 uA | 0.0006 uA | 2.0000 uA | 0.000 |
| 57.3 ps, 6.1 fF | i_peak rise | 94.4177 uA | 94.4181 uA | 0.0004 uA | 4.7209 uA | 0.000 |
| 113 ps, 17.9 fF | tphl | 81.5065 ps | 81.5092 ps | 0.0027 ps | 4.0753 ps | 0.001 |
| 113 ps, 17.9 fF | tplh | 92.8314 ps | 92.8338 ps | 0.0024 ps | 4.6416 ps | 0.001 |
| 113 ps, 17.9 fF | tf | 118.2821 ps | 118.2914 ps | 0.0093 ps | 5.9141 ps | 0.002 |
| 113 ps, 17.9 fF | tr | 145.2082 ps | 145.2133 ps | 0.0051 ps | 7.2604 ps | 0.001 |
| 113 ps, 17.9 fF | q_vdd fall | -0.0161 fC | -0.0159 fC | 0.0002 fC | 0.1500 fC | 0.001 |
| 113 ps, 17.9 fF | q_vdd rise | 12.9532 fC | 12.9536 fC | 0.0004 fC | 0.6477 fC | 0.001 |
| 113 ps, 17.9 fF | i_peak fall | 1.3888 uA | 1.3877 uA | 0.0011 uA | 2.0000 uA | 0.001 |
| 113 ps, 17.9 fF | i_peak rise | 101.9654 uA | 101.9658 uA | 0.0004 uA | 5.0983 uA | 0.000 |
| 231 ps, 37.4 fF | tphl | 167.1707 ps | 167.1720 ps | 0.0013 ps | 8.3585 ps | 0.000 |
| 231 ps, 37.4 fF | tplh | 190.5753 ps | 190.5765 ps | 0.0012 ps | 9.5288 ps | 0.000 |
| 231 ps, 37.4 fF | tf | 244.8725 ps | 244.8777 ps | 0.0052 ps | 12.2436 ps | 0.000 |
| 231 ps, 37.4 fF | tr | 300.6737 ps | 300.6786 ps | 0.0049 ps | 15.0337 ps | 0.000 |
| 231 ps, 37.4 fF | q_vdd fall | 0.0500 fC | 0.0501 fC | 0.0001 fC | 0.1500 fC | 0.001 |
| 231 ps, 37.4 fF | q_vdd rise | 26.6829 fC | 26.6831 fC | 0.0002 fC | 1.3341 fC | 0.000 |
| 231 ps, 37.4 fF | i_peak fall | 1.6574 uA | 1.6573 uA | 0.0000 uA | 2.0000 uA | 0.000 |
| 231 ps, 37.4 fF | i_peak rise | 101.7729 uA | 101.7728 uA | 0.0001 uA | 5.0886 uA | 0.000 |

## 3. Five-stage chain

Each stage's delay, from its input's 50% point to its output's, and the whole chain are held to 5% or 2 ps.

| Case | Figure | ngspice | Solver | Error | Allowed | Error / allowed |
|---|---|---:|---:|---:|---:|---:|
| chain, 23 ps, 2.48 fF | stage 1, input rise | 6.9081 ps | 6.9030 ps | 0.0051 ps | 2.0000 ps | 0.003 |
| chain, 23 ps, 2.48 fF | stage 2, input rise | 5.4229 ps | 5.4371 ps | 0.0142 ps | 2.0000 ps | 0.007 |
| chain, 23 ps, 2.48 fF | stage 3, input rise | 4.9188 ps | 4.9073 ps | 0.0115 ps | 2.0000 ps | 0.006 |
| chain, 23 ps, 2.48 fF | stage 4, input rise | 5.1337 ps | 5.1561 ps | 0.0223 ps | 2.0000 ps | 0.011 |
| chain, 23 ps, 2.48 fF | stage 5, input rise | 11.1287 ps | 11.1173 ps | 0.0113 ps | 2.0000 ps | 0.006 |
| chain, 23 ps, 2.48 fF | total, input rise | 33.5122 ps | 33.5208 ps | 0.0086 ps | 2.0000 ps | 0.004 |
| chain, 23 ps, 2.48 fF | stage 1, input fall | 8.1906 ps | 8.1935 ps | 0.0029 ps | 2.0000 ps | 0.001 |
| chain, 23 ps, 2.48 fF | stage 2, input fall | 5.2215 ps | 5.2239 ps | 0.0024 ps | 2.0000 ps | 0.001 |
| chain, 23 ps, 2.48 fF | stage 3, input fall | 5.1204 ps | 5.1284 ps | 0.0080 ps | 2.0000 ps | 0.004 |
| chain, 23 ps, 2.48 fF | stage 4, input fall | 4.9380 ps | 4.9271 ps | 0.0110 ps | 2.0000 ps | 0.005 |
| chain, 23 ps, 2.48 fF | stage 5, input fall | 12.2537 ps | 12.2607 ps | 0.0070 ps | 2.0000 ps | 0.003 |
| chain, 23 ps, 2.48 fF | total, input fall | 35.7243 ps | 35.7336 ps | 0.0093 ps | 2.0000 ps | 0.005 |

## 4. Hand calculation

At 27.1 ps, 3.31 to 13.31 fF, the solver's extra VDD charge of the output rise is 7.0118 fC against the load's growth times VDD of 7.0000 fC, an error of 0.17% where 5% is allowed.

## 5. Speed

Wall time of one run on one core each, measured in the run that wrote this report. It is a benchmark, not a test.

| Bench | ngspice | Solver | Ratio |
|---|---:|---:|---:|
| Five-stage chain | 0.879 s | 0.053 s | 16.6 |
| DFFHQNx1 001>100, ledger bench | 4.663 s | 0.366 s | 12.7 |

ngspice runs the ledger bench at its 0.25 ps step. The solver ran the same deck text in 467 accepted steps and 1921 Newton iterations, with its step rules of the figure windows in the energy window and a 25 ps cap before it. Its VDD charge over the window is 3.2882 fC against ngspice's 3.2883 fC; the ledger comparison entry by entry belongs to the solver ledger and is not judged here.
