# ngspice reference of R_tt and its sample

Written by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82. Generated; do not edit.

This run ran every ngspice deck of the library and wrote them to `tests/cases/reference/R_tt`. No sample was run again, because every deck ran.

## 2. Bench set-up on the solver

The solver measures the INVx1 input capacitance, sizes the clock buffer and doubles the window itself. It is held to the set-up of the ngspice reference within 2% or 0.01 fF and 2% or 1 ps, with the same fin counts and window. The last column gives the largest error over its limit.

| Cell | INVx1 input, ngspice | solver | Clock rise, ngspice | solver | Clock fall, ngspice | solver | Fins | Window | Worst |
|---|---:|---:|---:|---:|---:|---:|---|---:|---:|
| DFFHQNx1_ASAP7_75t_R | 0.6147 fF | 0.6140 fF | 4.33 ps | 4.24 ps | 4.46 ps | 4.34 ps | n3 p4 | 200 ps | 0.124 |
| DFFHQNx2_ASAP7_75t_R | 0.6147 fF | 0.6140 fF | 4.32 ps | 4.24 ps | 4.46 ps | 4.32 ps | n3 p4 | 200 ps | 0.139 |
| DHLx1_ASAP7_75t_R | 0.6147 fF | 0.6140 fF | 4.31 ps | 4.23 ps | 4.44 ps | 4.31 ps | n3 p4 | 200 ps | 0.131 |
| DLLx1_ASAP7_75t_R | 0.6147 fF | 0.6140 fF | 4.39 ps | 4.29 ps | 4.47 ps | 4.34 ps | n3 p4 | 200 ps | 0.129 |
| ICGx1_ASAP7_75t_R | 0.6147 fF | 0.6140 fF | 13.98 ps | 13.97 ps | 13.93 ps | 13.92 ps | n3 p4 | 200 ps | 0.058 |
| SDFHx1_ASAP7_75t_R | 0.6147 fF | 0.6140 fF | 4.31 ps | 4.23 ps | 4.45 ps | 4.32 ps | n3 p4 | 200 ps | 0.132 |

## 3. Solver work

The solver's runs of this library took 1394 core-seconds, summed over every solver run of every stage, in 1102 s of wall time on 6 workers. By kind of deck (the words of its name before the cell):

| Decks | Runs | Core-seconds | Share | Steps a run | Newton iterations a step | Milliseconds a step |
|---|---:|---:|---:|---:|---:|---:|
| constraint | 11691 | 950 | 68.2% | 345 | 3.36 | 0.24 |
| timing | 456 | 169 | 12.1% | 2431 | 2.34 | 0.15 |
| hidden | 1351 | 95 | 6.8% | 375 | 2.27 | 0.19 |
| window | 220 | 79 | 5.7% | 1787 | 2.22 | 0.20 |
| dq | 197 | 46 | 3.3% | 647 | 3.29 | 0.36 |
| ledger | 220 | 33 | 2.4% | 423 | 3.76 | 0.36 |
| clock_buffer | 120 | 16 | 1.1% | 804 | 2.48 | 0.16 |
| pin_cap | 15 | 2 | 0.2% | 1195 | 2.22 | 0.12 |
| state_write | 72 | 2 | 0.2% | 81 | 5.58 | 0.37 |
| solver_proof | 20 | 0 | 0.0% | 830 | 2.06 | 0.03 |
| leakage | 72 | 0 | 0.0% | 0 | - | - |
| input | 6 | 0 | 0.0% | 1080 | 2.12 | 0.02 |
