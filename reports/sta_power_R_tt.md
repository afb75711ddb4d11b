# OpenSTA power of one DFFHQNx1_ASAP7_75t_R

Written by `charge-ledger sta-power --corner tt --flavour R` at commit 07a6e10 from the Liberty charge_ledger_R_tt.lib that the same build wrote. OpenSTA ran sta/power.tcl, and ngspice ran the ledger bench of the cell.

## 1. Design

The design holds one DFFHQNx1_ASAP7_75t_R, with D from an input port and QN on an output port loaded with 2.4588 fF, the ledger's load. The clock period is 500 ps. D toggles in a fixed-seed draw of whole cycles, exactly the activity times 20 of them, and moves three quarters into its cycle, in the clock's low phase. OpenSTA is given the slews that ngspice measured at the cell's pins (10 to 90%), D's activity and its duty over the run. The two cases are listed below.

| Case | D toggles in 20 cycles | D duty | CLK slew, rise and fall (ps) | D slew, rise and fall (ps) | Setup slack (ps) | Hold slack (ps) |
|---|---|---|---|---|---|---|
| activity 0.1 | 2 | 0.250 | 4.326, 4.461 | 6.325, 5.793 | 115.09 | 364.12 |
| activity 0.5 | 10 | 0.450 | 4.326, 4.461 | 6.315, 5.780 | 115.09 | 364.12 |

## 2. Hand calculation from the Liberty

Every internal_power group of the cell is read from the written Liberty and its table is interpolated at the design's slew, and on QN also at the load, linearly and past the first index point where the slew lies below it. Each edge of a pin is taken to occur at half the pin's transition density times the probability of the group's condition, with every pin taken apart from the others: CLK high half the time, D high at its duty and QN high at one less D's duty. QN toggles as often as D, at most once a cycle. QN's rise_power is read at the clock's rise slew and its fall_power at the fall slew, the pairing that OpenSTA makes for a non_unate arc. Leakage is each state's leakage_power times the probability of its condition. The terms of each case are listed below.

Terms at activity 0.1.

| Pin | Condition | Edge | Slew (ps) | Load (fF) | Energy (fJ) | Rate (per ns) | Power (uW) |
|---|---|---|---|---|---|---|---|
| QN | none | rise | 4.326 | 2.4588 | 1.01480 | 0.10000 | 0.101480 |
| QN | none | fall | 4.461 | 2.4588 | 0.97182 | 0.10000 | 0.097182 |
| CLK | !D & QN | rise | 4.326 |  | 0.48614 | 1.12500 | 0.546904 |
| CLK | !D & QN | fall | 4.461 |  | 0.72433 | 1.12500 | 0.814869 |
| CLK | D & !QN | rise | 4.326 |  | 0.49349 | 0.12500 | 0.061686 |
| CLK | D & !QN | fall | 4.461 |  | 0.74011 | 0.12500 | 0.092514 |
| CLK | D & QN | fall | 4.461 |  | 0.98586 | 0.37500 | 0.369696 |
| CLK | !D & !QN | fall | 4.461 |  | 1.16617 | 0.37500 | 0.437315 |
| D | !CLK & QN | rise | 6.325 |  | 0.27680 | 0.03750 | 0.010380 |
| D | !CLK & QN | fall | 5.793 |  | 0.46585 | 0.03750 | 0.017470 |
| D | CLK & QN | rise | 6.325 |  | -0.04877 | 0.03750 | -0.001829 |
| D | CLK & QN | fall | 5.793 |  | 0.08775 | 0.03750 | 0.003291 |
| D | CLK & !QN | rise | 6.325 |  | -0.07986 | 0.01250 | -0.000998 |
| D | CLK & !QN | fall | 5.793 |  | 0.09827 | 0.01250 | 0.001228 |
| D | !CLK & !QN | rise | 6.325 |  | 0.26794 | 0.01250 | 0.003349 |
| D | !CLK & !QN | fall | 5.793 |  | 0.50614 | 0.01250 | 0.006327 |

The terms sum to 2.560864 uW of internal power, and the leakage to 163.3400 pW.

Terms at activity 0.5.

| Pin | Condition | Edge | Slew (ps) | Load (fF) | Energy (fJ) | Rate (per ns) | Power (uW) |
|---|---|---|---|---|---|---|---|
| QN | none | rise | 4.326 | 2.4588 | 1.01480 | 0.50000 | 0.507400 |
| QN | none | fall | 4.461 | 2.4588 | 0.97182 | 0.50000 | 0.485909 |
| CLK | !D & QN | rise | 4.326 |  | 0.48614 | 0.60500 | 0.294113 |
| CLK | !D & QN | fall | 4.461 |  | 0.72433 | 0.60500 | 0.438219 |
| CLK | D & !QN | rise | 4.326 |  | 0.49349 | 0.40500 | 0.199862 |
| CLK | D & !QN | fall | 4.461 |  | 0.74011 | 0.40500 | 0.299746 |
| CLK | D & QN | fall | 4.461 |  | 0.98586 | 0.49500 | 0.487999 |
| CLK | !D & !QN | fall | 4.461 |  | 1.16617 | 0.49500 | 0.577256 |
| D | !CLK & QN | rise | 6.315 |  | 0.27681 | 0.13750 | 0.038061 |
| D | !CLK & QN | fall | 5.780 |  | 0.46586 | 0.13750 | 0.064056 |
| D | CLK & QN | rise | 6.315 |  | -0.04877 | 0.13750 | -0.006705 |
| D | CLK & QN | fall | 5.780 |  | 0.08775 | 0.13750 | 0.012066 |
| D | CLK & !QN | rise | 6.315 |  | -0.07986 | 0.11250 | -0.008984 |
| D | CLK & !QN | fall | 5.780 |  | 0.09827 | 0.11250 | 0.011055 |
| D | !CLK & !QN | rise | 6.315 |  | 0.26794 | 0.11250 | 0.030144 |
| D | !CLK & !QN | fall | 5.780 |  | 0.50615 | 0.11250 | 0.056941 |

The terms sum to 3.487138 uW of internal power, and the leakage to 166.6784 pW.

## 3. OpenSTA against the hand calculation and ngspice

OpenSTA's internal and leakage power of the flop are held to the hand calculation within 1%. The same cases were run whole in ngspice over 20 cycles on the ledger bench (data driver, clock buffer and load of the ledger). The energy per cycle is the energy drawn from the cell's VDD pin over the 20 cycles, less C V^2 for each rise of QN, which OpenSTA books as switching power, divided by 20. It is held to OpenSTA's internal plus leakage power times the period within 10% of the ngspice figure. The results are given below.

| Case | Figure | OpenSTA | Reference | Reference from | Error | Limit | Verdict |
|---|---|---|---|---|---|---|---|
| activity 0.1 | internal power (uW) | 2.560864 | 2.560864 | hand calculation | 0.00% | 1% | pass |
| activity 0.1 | leakage power (pW) | 163.340036 | 163.340022 | hand calculation | 0.00% | 1% | pass |
| activity 0.1 | internal plus leakage, fJ a cycle | 1.280513 | 1.300264 | ngspice | -1.52% | 10% | pass |
| activity 0.5 | internal power (uW) | 3.487138 | 3.487138 | hand calculation | 0.00% | 1% | pass |
| activity 0.5 | leakage power (pW) | 166.678352 | 166.678351 | hand calculation | 0.00% | 1% | pass |
| activity 0.5 | internal plus leakage, fJ a cycle | 1.743652 | 1.637109 | ngspice | +6.51% | 10% | pass |

At activity 0.1 the ngspice run drew 27.2101 fJ from the cell's VDD pin, QN rose once (C V^2 of 1.2048 fJ taken off), and the run took 14.6 s.
At activity 0.5 the ngspice run drew 37.5615 fJ from the cell's VDD pin, QN rose 4 times (C V^2 of 4.8193 fJ taken off), and the run took 14.3 s.

## 4. What makes up the difference

The Liberty was also summed over the exact trace of each case. Every edge is priced from the group whose condition holds in the state before it, at the same slews and load, an output move on QN at the rising clock's slew, and every state's leakage over its time in the run. OpenSTA's model less this sum is the cost of taking the pins apart and averaging the edges, and the sum less ngspice is the Liberty against the transistor-level run. Because D moves only in the clock's low phase, D equals the stored bit at every falling clock edge, so CLK's fall_power under D & QN and !D & !QN never occurs in the trace, while OpenSTA gives these conditions the share that D's duty gives them. Every D edge occurs with CLK low, where OpenSTA puts half of them with CLK high. OpenSTA averages the rise and fall energy of every group, so a rise and fall swapped within one group would not move its figure at all. The parts are given below in fJ per cycle.

| Case | Part | OpenSTA's model | Liberty over the trace | Difference |
|---|---|---|---|---|
| activity 0.1 | CLK hidden power | 1.1615 | 1.1673 | -0.0058 |
| activity 0.1 | D hidden power | 0.0196 | 0.0391 | -0.0195 |
| activity 0.1 | QN internal power | 0.0993 | 0.0993 | -0.0000 |
| activity 0.1 | leakage | 0.0001 | 0.0001 | +0.0000 |
| activity 0.5 | CLK hidden power | 1.1486 | 1.0003 | +0.1483 |
| activity 0.5 | D hidden power | 0.0983 | 0.1957 | -0.0974 |
| activity 0.5 | QN internal power | 0.4967 | 0.4460 | +0.0507 |
| activity 0.5 | leakage | 0.0001 | 0.0001 | +0.0000 |

The totals are compared with ngspice below in fJ per cycle.

| Case | OpenSTA | Liberty over the trace | ngspice | OpenSTA less trace | Trace less ngspice |
|---|---|---|---|---|---|
| activity 0.1 | 1.2805 | 1.3058 | 1.3003 | -0.0253 (-1.9%) | +0.0056 (+0.4%) |
| activity 0.5 | 1.7437 | 1.6420 | 1.6371 | +0.1016 (+6.2%) | +0.0049 (+0.3%) |
