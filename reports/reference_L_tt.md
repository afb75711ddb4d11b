# ngspice reference of L_tt and its sample

Written by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82. Generated; do not edit.

This run ran every ngspice deck of the library and wrote them to `tests/cases/reference/L_tt`. No sample was run again, because every deck ran.

## 2. Bench set-up on the solver

The solver measures the INVx1 input capacitance, sizes the clock buffer and doubles the window itself. It is held to the set-up of the ngspice reference within 2% or 0.01 fF and 2% or 1 ps, with the same fin counts and window. The last column gives the largest error over its limit.

| Cell | INVx1 input, ngspice | solver | Clock rise, ngspice | solver | Clock fall, ngspice | solver | Fins | Window | Worst |
|---|---:|---:|---:|---:|---:|---:|---|---:|---:|
| DFFHQNx1_ASAP7_75t_L | 0.6386 fF | 0.6383 fF | 4.28 ps | 4.05 ps | 4.24 ps | 4.15 ps | n3 p4 | 200 ps | 0.228 |
| DFFHQNx2_ASAP7_75t_L | 0.6386 fF | 0.6383 fF | 4.28 ps | 4.05 ps | 4.24 ps | 4.16 ps | n3 p4 | 200 ps | 0.228 |
| DHLx1_ASAP7_75t_L | 0.6386 fF | 0.6383 fF | 4.28 ps | 4.05 ps | 4.21 ps | 4.14 ps | n3 p4 | 100 ps | 0.228 |
| DLLx1_ASAP7_75t_L | 0.6386 fF | 0.6383 fF | 4.34 ps | 4.12 ps | 4.27 ps | 4.18 ps | n3 p4 | 100 ps | 0.213 |
| ICGx1_ASAP7_75t_L | 0.6386 fF | 0.6383 fF | 12.04 ps | 11.99 ps | 12.54 ps | 12.53 ps | n3 p4 | 100 ps | 0.056 |
| SDFHx1_ASAP7_75t_L | 0.6386 fF | 0.6383 fF | 4.27 ps | 4.03 ps | 4.23 ps | 4.15 ps | n3 p4 | 200 ps | 0.238 |

## 3. Solver work

The solver's runs of this library took 1235 core-seconds, summed over every solver run of every stage, in 952 s of wall time on 6 workers. By kind of deck (the words of its name before the cell):

| Decks | Runs | Core-seconds | Share | Steps a run | Newton iterations a step | Milliseconds a step |
|---|---:|---:|---:|---:|---:|---:|
| constraint | 11319 | 776 | 62.9% | 335 | 3.28 | 0.20 |
| timing | 456 | 134 | 10.9% | 2463 | 2.32 | 0.12 |
| window | 220 | 108 | 8.7% | 2630 | 2.15 | 0.19 |
| hidden | 1351 | 70 | 5.7% | 355 | 2.25 | 0.15 |
| ledger | 220 | 67 | 5.4% | 1294 | 2.54 | 0.23 |
| dq | 196 | 59 | 4.7% | 1144 | 2.70 | 0.26 |
| clock_buffer | 120 | 15 | 1.2% | 811 | 2.46 | 0.16 |
| state_write | 72 | 2 | 0.2% | 85 | 5.37 | 0.32 |
| pin_cap | 15 | 2 | 0.2% | 1109 | 2.21 | 0.11 |
| solver_proof | 20 | 0 | 0.0% | 829 | 2.06 | 0.02 |
| leakage | 72 | 0 | 0.0% | 0 | - | - |
| input | 6 | 0 | 0.0% | 1082 | 2.12 | 0.01 |
