# Solver ledger against ngspice, TT

Written by `charge-ledger all --flavour R --flavour L --corner tt`. Every figure of every ledger entry of the solver is held against the ngspice run of the same deck text, to the specification's limits: energies 5% or 0.1 fJ, charges 5% or 0.15 fC, the VDD current peak 5% or 2 uA, delays 5% or 2 ps and leakage per state 5%. A cell whose solver ledger misses is left out of the published ledger.

The ngspice figures are served from the committed reference in `tests/cases/reference/R_tt`, made by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82 on a host whose ngspice DFFHQNx1 ledger bench took 3.61 s, after each deck of this run was held to its row by digest. The decks that `tests/cases/reference/sample.txt` lists ran on ngspice again in this run (reports/reference_R_tt.md).

## 1. Error over the allowed error

The table gives, per figure, how many entries of all cells fall in each bin.

| Figure | Entries | below 0.01 | 0.01 to 0.05 | 0.05 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| e_input | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.008 |
| e_clock | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.002 |
| e_internal | 220 | 215 | 5 | 0 | 0 | 0 | 0 | 0.013 |
| e_output | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.003 |
| e_total | 220 | 218 | 2 | 0 | 0 | 0 | 0 | 0.011 |
| q_vdd | 220 | 216 | 4 | 0 | 0 | 0 | 0 | 0.012 |
| q_vss | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.009 |
| i_peak | 220 | 129 | 79 | 11 | 1 | 0 | 0 | 0.138 |
| t_event | 27 | 27 | 0 | 0 | 0 | 0 | 0 | 0.005 |
| leakage | 220 | 177 | 43 | 0 | 0 | 0 | 0 | 0.016 |
| t_dq | 12 | 12 | 0 | 0 | 0 | 0 | 0 | 0.005 |

## 2. Worst entry of each figure

- SDFHx1_ASAP7_75t_R 11000>11001 e_input: solver 0.2276 fJ, ngspice 0.2284 fJ, error 0.0008 of 0.1000 allowed
- ICGx1_ASAP7_75t_R 0111>1111 e_clock: solver 1.0463 fJ, ngspice 1.0466 fJ, error 0.0002 of 0.1000 allowed
- ICGx1_ASAP7_75t_R 0000>1000 e_internal: solver -0.2444 fJ, ngspice -0.2431 fJ, error 0.0013 of 0.1000 allowed
- ICGx1_ASAP7_75t_R 1110>0110 e_output: solver -0.6027 fJ, ngspice -0.6024 fJ, error 0.0003 of 0.1000 allowed
- ICGx1_ASAP7_75t_R 0000>1000 e_total: solver 0.5674 fJ, ngspice 0.5685 fJ, error 0.0011 of 0.1000 allowed
- ICGx1_ASAP7_75t_R 0000>1000 q_vdd: solver -0.3491 fC, ngspice -0.3473 fC, error 0.0018 of 0.1500 allowed
- ICGx1_ASAP7_75t_R 0000>1000 q_vss: solver 0.7861 fC, ngspice 0.7875 fC, error 0.0014 of 0.1500 allowed
- SDFHx1_ASAP7_75t_R 11000>10000 i_peak: solver 13.4780 uA, ngspice 13.2010 uA, error 0.2770 of 2.0000 allowed
- DHLx1_ASAP7_75t_R 010>111 t_event: solver 45.8570 ps, ngspice 45.8450 ps, error 0.0120 of 2.2923 allowed
- DLLx1_ASAP7_75t_R 110>011 leakage: solver 0.1384 nW, ngspice 0.1383 nW, error 0.0001 of 0.0069 allowed
- SDFHx1_ASAP7_75t_R D-to-Q, data rise t_dq: solver 90.3720 ps, ngspice 90.3940 ps, error 0.0220 of 4.5197 allowed

## 3. Misses

None.

## 4. Speed

Wall time of the ledger benches that ngspice ran in the run that wrote this report, each on one core, against the solver's runs of the same transitions, summed per cell. Where the ngspice figures are served from the committed reference, these are the benches of its sample.

| Cell | Benches | ngspice | Solver | Ratio |
|---|---:|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | 3 | 10.10 s | 0.33 s | 30.2 |
| DFFHQNx2_ASAP7_75t_R | 1 | 3.65 s | 0.14 s | 25.4 |
| DHLx1_ASAP7_75t_R | 1 | 2.47 s | 0.07 s | 34.1 |
| DLLx1_ASAP7_75t_R | 1 | 2.53 s | 0.06 s | 43.8 |
| ICGx1_ASAP7_75t_R | 1 | 3.25 s | 0.09 s | 34.4 |
| SDFHx1_ASAP7_75t_R | 2 | 9.79 s | 0.30 s | 32.2 |
