# ngspice reference of L_tt and its sample

Written by `charge-ledger all --flavour R --flavour L --corner tt` at commit c611044. Generated; do not edit.

The ngspice figures of this run are served from `tests/cases/reference/L_tt`. The tables were made by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82, on a host whose ngspice DFFHQNx1 ledger bench took 3.37 s. Before any deck was served, ngspice's version line, the OSDI model and the `.spiceinit` text were held to each table's header. Every deck of the run was built and its digest held to its row.

| Simulator fact | Committed and found |
|---|---|
| ngspice | ngspice-45 : Circuit level simulation program |
| OSDI model, SHA-256 | `d52829f4432c26169b6e7fc3b6daf551d31c13e1aed57c40d775f4f400a8f431` |
| `.spiceinit`, SHA-256 | `7d0ad7f65c9bf5e1276dd5c7ba645418ea764a2cad3ec472e9699545ad99dc33` |

## 1. Sample run again on ngspice

Each deck of `tests/cases/reference/sample.txt` for L_tt ran again on ngspice. Every measure it prints must equal its reference row within one hundredth of the limit of the figure that it feeds (section 7 of the architecture). The last column gives the largest move as a fraction of that hundredth.

| Deck | Table | ngspice time | Largest move | Measure |
|---|---|---:|---:|---|
| constraint_DFFHQNx1_ASAP7_75t_L_D_sample_hold_fall_100.7937_15.874_8071 | constraint | 0.64 s | 0.000 | delay |
| hidden_DFFHQNx1_ASAP7_75t_L_CLK_000_100_1 | hidden | 0.74 s | 0.000 | q_vdd_s0 |
| leakage_DHLx1_ASAP7_75t_L_010 | leakage | 0.20 s | 0.000 | i_pins |
| ledger_DFFHQNx1_ASAP7_75t_L_000_010 | ledger | 4.51 s | 0.000 | e_deck |
| ledger_DFFHQNx1_ASAP7_75t_L_000_100 | ledger | 3.43 s | 0.000 | e_deck |
| ledger_DFFHQNx1_ASAP7_75t_L_010_111 | ledger | 3.92 s | 0.000 | e_deck |
| ledger_DFFHQNx2_ASAP7_75t_L_001_100 | ledger | 3.90 s | 0.000 | e_deck |
| ledger_DHLx1_ASAP7_75t_L_100_111 | ledger | 2.70 s | 0.000 | e_deck |
| ledger_DLLx1_ASAP7_75t_L_000_011 | ledger | 2.30 s | 0.000 | e_deck |
| ledger_ICGx1_ASAP7_75t_L_0110_1110 | ledger | 3.02 s | 0.000 | e_deck |
| ledger_SDFHx1_ASAP7_75t_L_00000_00001 | ledger | 5.16 s | 0.000 | e_deck |
| ledger_SDFHx1_ASAP7_75t_L_01000_11100 | ledger | 4.94 s | 0.000 | e_deck |
| pattern_DLLx1_ASAP7_75t_L_test1 | patterns | 3.20 s | 0.000 | e_deck |
| solver_ledger | proof | 4.66 s | 0.000 | e_deck |
| state_write_DHLx1_ASAP7_75t_L_010 | leakage | 0.56 s | 0.000 | (no measure) |
| timing_DHLx1_ASAP7_75t_L_combinational_positive_unate_0_0 | timing | 1.07 s | 0.000 | delay_fall |

Two more runs of ledger_DFFHQNx1_ASAP7_75t_L_000_100 at once, each on a thread and run folder of its own, gave the same value of every measure.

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

The solver's runs of this library took 1328 core-seconds, summed over every solver run of every stage, in 265 s of wall time on 8 workers. By kind of deck (the words of its name before the cell):

| Decks | Runs | Core-seconds | Share | Steps a run | Newton iterations a step | Milliseconds a step |
|---|---:|---:|---:|---:|---:|---:|
| constraint | 11319 | 784 | 59.1% | 337 | 3.30 | 0.21 |
| timing | 456 | 161 | 12.1% | 2463 | 2.32 | 0.14 |
| window | 220 | 121 | 9.1% | 2635 | 2.16 | 0.21 |
| hidden | 1351 | 81 | 6.1% | 365 | 2.32 | 0.16 |
| ledger | 220 | 69 | 5.2% | 1294 | 2.54 | 0.24 |
| dq | 196 | 69 | 5.2% | 1144 | 2.70 | 0.31 |
| pin_cap | 220 | 22 | 1.7% | 614 | 2.58 | 0.16 |
| clock_buffer | 120 | 18 | 1.4% | 811 | 2.46 | 0.19 |
| state_write | 72 | 2 | 0.2% | 85 | 5.37 | 0.33 |
| solver_proof | 20 | 1 | 0.0% | 829 | 2.06 | 0.03 |
| leakage | 72 | 0 | 0.0% | 0 | - | - |
| input | 6 | 0 | 0.0% | 1082 | 2.12 | 0.02 |
