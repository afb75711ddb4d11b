# OpenSTA power of one DFFHQNx1_ASAP7_75t_R

Written by `charge-ledger sta-power --corner tt --flavour R` at commit fd7c5dc from the Liberty charge_ledger_R_tt.lib that the same build wrote. OpenSTA ran sta/power.tcl, and ngspice ran the ledger bench of the cell.

## 1. Design

The design holds one DFFHQNx1_ASAP7_75t_R, with D from an input port and QN on an output port loaded with 2.4588 fF, the ledger's load. The clock period is 500 ps. D toggles in a fixed-seed draw of whole cycles, exactly the activity times 20 of them, and moves three quarters into its cycle, in the clock's low phase. OpenSTA is given the slews that ngspice measured at the cell's pins (10 to 90%), D's activity and its duty over the run. The two cases are listed below.

| Case | D toggles in 20 cycles | D duty | CLK slew, rise and fall (ps) | D slew, rise and fall (ps) | Setup slack (ps) | Hold slack (ps) |
|---|---|---|---|---|---|---|
| activity 0.1 | 2 | 0.250 | 4.326, 4.461 | 6.325, 5.793 | 115.18 | 364.02 |
| activity 0.5 | 10 | 0.450 | 4.326, 4.461 | 6.315, 5.780 | 115.18 | 364.02 |

## 2. Hand calculation from the Liberty

Every internal_power group of the cell is read from the written Liberty and its table is interpolated at the design's slew, and on QN also at the load, linearly and past the first index point where the slew lies below it. Each edge of a pin is taken to occur at half the pin's transition density times the probability of the group's condition, with every pin taken apart from the others: CLK high half the time, D high at its duty and QN high at one less D's duty. QN toggles as often as D, at most once a cycle. QN's rise_power is read at the clock's rise slew and its fall_power at the fall slew, the pairing that OpenSTA makes for a non_unate arc. Leakage is each state's leakage_power times the probability of its condition. The terms of each case are listed below.

Terms at activity 0.1.

| Pin | Condition | Edge | Slew (ps) | Load (fF) | Energy (fJ) | Rate (per ns) | Power (uW) |
|---|---|---|---|---|---|---|---|
| QN | none | rise | 4.326 | 2.4588 | 1.01480 | 0.10000 | 0.101480 |
| QN | none | fall | 4.461 | 2.4588 | 0.97191 | 0.10000 | 0.097191 |
| CLK | !D & QN | rise | 4.326 |  | 0.48614 | 1.12500 | 0.546904 |
| CLK | !D & QN | fall | 4.461 |  | 0.72311 | 1.12500 | 0.813498 |
| CLK | D & !QN | rise | 4.326 |  | 0.49358 | 0.12500 | 0.061697 |
| CLK | D & !QN | fall | 4.461 |  | 0.74053 | 0.12500 | 0.092566 |
| CLK | D & QN | fall | 4.461 |  | 0.98577 | 0.37500 | 0.369662 |
| CLK | !D & !QN | fall | 4.461 |  | 1.13510 | 0.37500 | 0.425663 |
| D | !CLK & QN | rise | 6.325 |  | 0.27680 | 0.03750 | 0.010380 |
| D | !CLK & QN | fall | 5.793 |  | 0.46503 | 0.03750 | 0.017439 |
| D | CLK & QN | rise | 6.325 |  | -0.04838 | 0.03750 | -0.001814 |
| D | CLK & QN | fall | 5.793 |  | 0.08729 | 0.03750 | 0.003273 |
| D | CLK & !QN | rise | 6.325 |  | -0.08114 | 0.01250 | -0.001014 |
| D | CLK & !QN | fall | 5.793 |  | 0.09949 | 0.01250 | 0.001244 |
| D | !CLK & !QN | rise | 6.325 |  | 0.26753 | 0.01250 | 0.003344 |
| D | !CLK & !QN | fall | 5.793 |  | 0.50657 | 0.01250 | 0.006332 |

The terms sum to 2.547846 uW of internal power, and the leakage to 163.3400 pW.

Terms at activity 0.5.

| Pin | Condition | Edge | Slew (ps) | Load (fF) | Energy (fJ) | Rate (per ns) | Power (uW) |
|---|---|---|---|---|---|---|---|
| QN | none | rise | 4.326 | 2.4588 | 1.01480 | 0.50000 | 0.507400 |
| QN | none | fall | 4.461 | 2.4588 | 0.97191 | 0.50000 | 0.485957 |
| CLK | !D & QN | rise | 4.326 |  | 0.48614 | 0.60500 | 0.294113 |
| CLK | !D & QN | fall | 4.461 |  | 0.72311 | 0.60500 | 0.437481 |
| CLK | D & !QN | rise | 4.326 |  | 0.49358 | 0.40500 | 0.199899 |
| CLK | D & !QN | fall | 4.461 |  | 0.74053 | 0.40500 | 0.299914 |
| CLK | D & QN | fall | 4.461 |  | 0.98577 | 0.49500 | 0.487954 |
| CLK | !D & !QN | fall | 4.461 |  | 1.13510 | 0.49500 | 0.561875 |
| D | !CLK & QN | rise | 6.315 |  | 0.27681 | 0.13750 | 0.038061 |
| D | !CLK & QN | fall | 5.780 |  | 0.46504 | 0.13750 | 0.063943 |
| D | CLK & QN | rise | 6.315 |  | -0.04838 | 0.13750 | -0.006652 |
| D | CLK & QN | fall | 5.780 |  | 0.08729 | 0.13750 | 0.012002 |
| D | CLK & !QN | rise | 6.315 |  | -0.08114 | 0.11250 | -0.009128 |
| D | CLK & !QN | fall | 5.780 |  | 0.09950 | 0.11250 | 0.011193 |
| D | !CLK & !QN | rise | 6.315 |  | 0.26754 | 0.11250 | 0.030098 |
| D | !CLK & !QN | fall | 5.780 |  | 0.50658 | 0.11250 | 0.056990 |

The terms sum to 3.471101 uW of internal power, and the leakage to 166.6784 pW.

## 3. OpenSTA against the hand calculation and ngspice

OpenSTA's internal and leakage power of the flop are held to the hand calculation within 1%. The same cases were run whole in ngspice over 20 cycles on the ledger bench (data driver, clock buffer and load of the ledger). The energy per cycle is the energy drawn from the cell's VDD pin over the 20 cycles, less C V^2 for each rise of QN, which OpenSTA books as switching power, divided by 20. It is held to OpenSTA's internal plus leakage power times the period within 10% of the ngspice figure. The results are given below.

| Case | Figure | OpenSTA | Reference | Reference from | Error | Limit | Verdict |
|---|---|---|---|---|---|---|---|
| activity 0.1 | internal power (uW) | 2.547845 | 2.547846 | hand calculation | 0.00% | 1% | pass |
| activity 0.1 | leakage power (pW) | 163.340036 | 163.340022 | hand calculation | 0.00% | 1% | pass |
| activity 0.1 | internal plus leakage, fJ a cycle | 1.274004 | 1.300264 | ngspice | -2.02% | 10% | pass |
| activity 0.5 | internal power (uW) | 3.471101 | 3.471101 | hand calculation | 0.00% | 1% | pass |
| activity 0.5 | leakage power (pW) | 166.678352 | 166.678351 | hand calculation | 0.00% | 1% | pass |
| activity 0.5 | internal plus leakage, fJ a cycle | 1.735634 | 1.637109 | ngspice | +6.02% | 10% | pass |

At activity 0.1 the ngspice run drew 27.2101 fJ from the cell's VDD pin, QN rose once (C V^2 of 1.2048 fJ taken off), and the run took 14.9 s.
At activity 0.5 the ngspice run drew 37.5615 fJ from the cell's VDD pin, QN rose 4 times (C V^2 of 4.8193 fJ taken off), and the run took 14.3 s.

## 4. What makes up the difference

The Liberty was also summed over the exact trace of each case. Every edge is priced from the group whose condition holds in the state before it, at the same slews and load, an output move on QN at the rising clock's slew, and every state's leakage over its time in the run. OpenSTA's model less this sum is the cost of taking the pins apart and averaging the edges, and the sum less ngspice is the Liberty against the transistor-level run. Because D moves only in the clock's low phase, D equals the stored bit at every falling clock edge, so CLK's fall_power under D & QN and !D & !QN never occurs in the trace, while OpenSTA gives these conditions the share that D's duty gives them. Every D edge occurs with CLK low, where OpenSTA puts half of them with CLK high. OpenSTA averages the rise and fall energy of every group, so a rise and fall swapped within one group would not move its figure at all. The parts are given below in fJ per cycle.

| Case | Part | OpenSTA's model | Liberty over the trace | Difference |
|---|---|---|---|---|
| activity 0.1 | CLK hidden power | 1.1550 | 1.1665 | -0.0115 |
| activity 0.1 | D hidden power | 0.0196 | 0.0392 | -0.0196 |
| activity 0.1 | QN internal power | 0.0993 | 0.0993 | -0.0000 |
| activity 0.1 | leakage | 0.0001 | 0.0001 | +0.0000 |
| activity 0.5 | CLK hidden power | 1.1406 | 0.9998 | +0.1408 |
| activity 0.5 | D hidden power | 0.0983 | 0.1958 | -0.0976 |
| activity 0.5 | QN internal power | 0.4967 | 0.4460 | +0.0507 |
| activity 0.5 | leakage | 0.0001 | 0.0001 | +0.0000 |

The totals are compared with ngspice below in fJ per cycle.

| Case | OpenSTA | Liberty over the trace | ngspice | OpenSTA less trace | Trace less ngspice |
|---|---|---|---|---|---|
| activity 0.1 | 1.2740 | 1.3051 | 1.3003 | -0.0311 (-2.4%) | +0.0048 (+0.4%) |
| activity 0.5 | 1.7356 | 1.6417 | 1.6371 | +0.0939 (+5.7%) | +0.0046 (+0.3%) |
