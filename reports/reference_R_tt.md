# ngspice reference of R_tt and its sample

Written by `charge-ledger all --flavour R --flavour L --corner tt` at commit c611044. Generated; do not edit.

The ngspice figures of this run are served from `tests/cases/reference/R_tt`. The tables were made by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82, on a host whose ngspice DFFHQNx1 ledger bench took 3.61 s. Before any deck was served, ngspice's version line, the OSDI model and the `.spiceinit` text were held to each table's header. Every deck of the run was built and its digest held to its row.

| Simulator fact | Committed and found |
|---|---|
| ngspice | ngspice-45 : Circuit level simulation program |
| OSDI model, SHA-256 | `d52829f4432c26169b6e7fc3b6daf551d31c13e1aed57c40d775f4f400a8f431` |
| `.spiceinit`, SHA-256 | `7d0ad7f65c9bf5e1276dd5c7ba645418ea764a2cad3ec472e9699545ad99dc33` |

## 1. Sample run again on ngspice

Each deck of `tests/cases/reference/sample.txt` for R_tt ran again on ngspice. Every measure it prints must equal its reference row within one hundredth of the limit of the figure that it feeds (section 7 of the architecture). The last column gives the largest move as a fraction of that hundredth.

| Deck | Table | ngspice time | Largest move | Measure |
|---|---|---:|---:|---|
| constraint_DFFHQNx1_ASAP7_75t_R_D_sample_hold_fall_100.7937_15.874_3043 | constraint | 0.59 s | 0.000 | delay |
| hidden_DFFHQNx1_ASAP7_75t_R_CLK_000_100_1 | hidden | 0.71 s | 0.000 | q_vdd_s0 |
| leakage_DHLx1_ASAP7_75t_R_010 | leakage | 0.21 s | 0.000 | i_pins |
| ledger_DFFHQNx1_ASAP7_75t_R_000_010 | ledger | 3.29 s | 0.000 | e_deck |
| ledger_DFFHQNx1_ASAP7_75t_R_000_100 | ledger | 3.40 s | 0.000 | e_deck |
| ledger_DFFHQNx1_ASAP7_75t_R_010_111 | ledger | 3.41 s | 0.000 | e_deck |
| ledger_DFFHQNx2_ASAP7_75t_R_001_100 | ledger | 3.65 s | 0.000 | e_deck |
| ledger_DHLx1_ASAP7_75t_R_100_111 | ledger | 2.47 s | 0.000 | e_deck |
| ledger_DLLx1_ASAP7_75t_R_000_011 | ledger | 2.53 s | 0.000 | e_deck |
| ledger_ICGx1_ASAP7_75t_R_0110_1110 | ledger | 3.25 s | 0.000 | e_deck |
| ledger_SDFHx1_ASAP7_75t_R_00000_00001 | ledger | 5.04 s | 0.000 | e_deck |
| ledger_SDFHx1_ASAP7_75t_R_01000_11100 | ledger | 4.75 s | 0.000 | e_deck |
| pattern_DLLx1_ASAP7_75t_R_test1 | patterns | 3.40 s | 0.000 | e_deck |
| solver_ledger | proof | 3.61 s | 0.000 | e_deck |
| state_write_DHLx1_ASAP7_75t_R_010 | leakage | 0.57 s | 0.000 | (no measure) |
| timing_DHLx1_ASAP7_75t_R_combinational_positive_unate_0_0 | timing | 0.92 s | 0.000 | delay_fall |

Two more runs of ledger_DFFHQNx1_ASAP7_75t_R_000_010 at once, each on a thread and run folder of its own, gave the same value of every measure.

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

The solver's runs of this library took 1327 core-seconds, summed over every solver run of every stage, in 256 s of wall time on 8 workers. By kind of deck (the words of its name before the cell):

| Decks | Runs | Core-seconds | Share | Steps a run | Newton iterations a step | Milliseconds a step |
|---|---:|---:|---:|---:|---:|---:|
| constraint | 11691 | 891 | 67.1% | 346 | 3.37 | 0.22 |
| timing | 456 | 157 | 11.8% | 2431 | 2.34 | 0.14 |
| window | 220 | 81 | 6.1% | 1792 | 2.24 | 0.21 |
| hidden | 1351 | 81 | 6.1% | 382 | 2.32 | 0.16 |
| dq | 197 | 43 | 3.2% | 647 | 3.29 | 0.33 |
| ledger | 220 | 30 | 2.3% | 423 | 3.76 | 0.33 |
| pin_cap | 220 | 22 | 1.7% | 615 | 2.66 | 0.16 |
| clock_buffer | 120 | 19 | 1.4% | 804 | 2.48 | 0.20 |
| state_write | 72 | 2 | 0.1% | 79 | 5.43 | 0.30 |
| solver_proof | 20 | 0 | 0.0% | 830 | 2.06 | 0.02 |
| leakage | 72 | 0 | 0.0% | 0 | - | - |
| input | 6 | 0 | 0.0% | 1080 | 2.12 | 0.02 |
