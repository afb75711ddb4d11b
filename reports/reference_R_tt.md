# ngspice reference of R_tt and its sample

Written by `charge-ledger all` at commit caf7995. Generated; do not edit.

The ngspice figures of this run are served from `tests/cases/reference/R_tt`. The tables were made by `charge-ledger all --reference full` at commit 45a6fb3, on a host whose ngspice DFFHQNx1 ledger bench took 8.19 s. Before any deck was served, ngspice's version line, the OSDI model and the `.spiceinit` text were held to each table's header. Every deck of the run was built and its digest held to its row.

| Simulator fact | Committed and found |
|---|---|
| ngspice | ngspice-45 : Circuit level simulation program |
| OSDI model, SHA-256 | `d52829f4432c26169b6e7fc3b6daf551d31c13e1aed57c40d775f4f400a8f431` |
| `.spiceinit`, SHA-256 | `7d0ad7f65c9bf5e1276dd5c7ba645418ea764a2cad3ec472e9699545ad99dc33` |

## 1. Sample run again on ngspice

Each deck of `tests/cases/reference/sample.txt` for R_tt ran again on ngspice. Every measure it prints must equal its reference row within one hundredth of the limit of the figure that it feeds (section 7 of the architecture). The last column gives the largest move as a fraction of that hundredth.

| Deck | Table | ngspice time | Largest move | Measure |
|---|---|---:|---:|---|
| constraint_DFFHQNx1_ASAP7_75t_R_D_sample_hold_fall_100.7937_15.874_3043 | constraint | 1.70 s | 0.000 | delay |
| hidden_DFFHQNx1_ASAP7_75t_R_CLK_000_100_1 | hidden | 1.75 s | 0.000 | q_vdd_s0 |
| leakage_DHLx1_ASAP7_75t_R_010 | leakage | 0.57 s | 0.000 | i_pins |
| ledger_DFFHQNx1_ASAP7_75t_R_000_010 | ledger | 8.41 s | 0.000 | e_deck |
| ledger_DFFHQNx1_ASAP7_75t_R_000_100 | ledger | 8.80 s | 0.000 | e_deck |
| ledger_DFFHQNx1_ASAP7_75t_R_010_111 | ledger | 8.33 s | 0.000 | e_deck |
| ledger_DFFHQNx2_ASAP7_75t_R_001_100 | ledger | 9.59 s | 0.000 | e_deck |
| ledger_DHLx1_ASAP7_75t_R_100_111 | ledger | 6.12 s | 0.000 | e_deck |
| ledger_DLLx1_ASAP7_75t_R_000_011 | ledger | 5.85 s | 0.000 | e_deck |
| ledger_ICGx1_ASAP7_75t_R_0110_1110 | ledger | 9.29 s | 0.000 | e_deck |
| ledger_SDFHx1_ASAP7_75t_R_00000_00001 | ledger | 12.79 s | 0.000 | e_deck |
| ledger_SDFHx1_ASAP7_75t_R_01000_11100 | ledger | 10.96 s | 0.000 | e_deck |
| pattern_DLLx1_ASAP7_75t_R_test1 | patterns | 7.63 s | 0.000 | e_deck |
| solver_ledger | proof | 8.96 s | 0.000 | e_deck |
| state_write_DHLx1_ASAP7_75t_R_010 | leakage | 1.36 s | 0.000 | (no measure) |
| timing_DHLx1_ASAP7_75t_R_combinational_positive_unate_0_0 | timing | 2.27 s | 0.000 | delay_fall |

Two more runs of ledger_DFFHQNx1_ASAP7_75t_R_000_100 at once, each on a thread and run folder of its own, gave the same value of every measure.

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

The solver's runs of this library took 4641 core-seconds, summed over every solver run of every stage, in 1142 s of wall time on 6 workers.
