# Solver ledger against ngspice, TT

Written by `charge-ledger all --flavour R --flavour L --corner tt`. Every figure of every ledger entry of the solver is held against the ngspice run of the same deck text, to the specification's limits: energies 5% or 0.1 fJ, charges 5% or 0.15 fC, the VDD current peak 5% or 2 uA, delays 5% or 2 ps and leakage per state 5%. A cell whose solver ledger misses is left out of the published ledger.

The ngspice figures are served from the committed reference in `tests/cases/reference/L_tt`, made by `charge-ledger all --reference full --flavour R --flavour L --corner tt` at commit 0d1fe82 on a host whose ngspice DFFHQNx1 ledger bench took 3.37 s, after each deck of this run was held to its row by digest. The decks that `tests/cases/reference/sample.txt` lists ran on ngspice again in this run (reports/reference_L_tt.md).

## 1. Error over the allowed error

The table gives, per figure, how many entries of all cells fall in each bin.

| Figure | Entries | below 0.01 | 0.01 to 0.05 | 0.05 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| e_input | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.005 |
| e_clock | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.001 |
| e_internal | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.007 |
| e_output | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.006 |
| e_total | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| q_vdd | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.007 |
| q_vss | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.007 |
| i_peak | 220 | 132 | 82 | 6 | 0 | 0 | 0 | 0.079 |
| t_event | 27 | 27 | 0 | 0 | 0 | 0 | 0 | 0.006 |
| leakage | 220 | 220 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| t_dq | 12 | 8 | 4 | 0 | 0 | 0 | 0 | 0.021 |

## 2. Worst entry of each figure

- SDFHx1_ASAP7_75t_L 11001>11011 e_input: solver 0.5067 fJ, ngspice 0.5072 fJ, error 0.0005 of 0.1000 allowed
- ICGx1_ASAP7_75t_L 0000>1000 e_clock: solver 0.8183 fJ, ngspice 0.8184 fJ, error 0.0001 of 0.1000 allowed
- DHLx1_ASAP7_75t_L 010>111 e_internal: solver 2.1277 fJ, ngspice 2.1270 fJ, error 0.0007 of 0.1064 allowed
- DHLx1_ASAP7_75t_L 010>111 e_output: solver 0.6198 fJ, ngspice 0.6192 fJ, error 0.0006 of 0.1000 allowed
- DFFHQNx2_ASAP7_75t_L 100>110 e_total: solver 0.2051 fJ, ngspice 0.2055 fJ, error 0.0004 of 0.1000 allowed
- DHLx1_ASAP7_75t_L 010>111 q_vdd: solver 3.0396 fC, ngspice 3.0386 fC, error 0.0010 of 0.1519 allowed
- SDFHx1_ASAP7_75t_L 11110>11100 q_vss: solver -0.0759 fC, ngspice -0.0769 fC, error 0.0010 of 0.1500 allowed
- SDFHx1_ASAP7_75t_L 11001>10001 i_peak: solver 19.2180 uA, ngspice 19.0590 uA, error 0.1590 of 2.0000 allowed
- DHLx1_ASAP7_75t_L 010>111 t_event: solver 36.4890 ps, ngspice 36.4760 ps, error 0.0130 of 2.0000 allowed
- ICGx1_ASAP7_75t_L 0000>1000 leakage: solver 2.0667 nW, ngspice 2.0671 nW, error 0.0004 of 0.1034 allowed
- DHLx1_ASAP7_75t_L D-to-Q, data rise t_dq: solver 25.1300 ps, ngspice 25.1710 ps, error 0.0410 of 2.0000 allowed

## 3. Misses

None.

## 4. Speed

Wall time of the ledger benches that ngspice ran in the run that wrote this report, each on one core, against the solver's runs of the same transitions, summed per cell. Where the ngspice figures are served from the committed reference, these are the benches of its sample.

| Cell | Benches | ngspice | Solver | Ratio |
|---|---:|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_L | 3 | 11.86 s | 0.76 s | 15.6 |
| DFFHQNx2_ASAP7_75t_L | 1 | 3.90 s | 0.14 s | 27.7 |
| DHLx1_ASAP7_75t_L | 1 | 2.70 s | 0.38 s | 7.2 |
| DLLx1_ASAP7_75t_L | 1 | 2.30 s | 0.40 s | 5.7 |
| ICGx1_ASAP7_75t_L | 1 | 3.02 s | 0.08 s | 39.5 |
| SDFHx1_ASAP7_75t_L | 2 | 10.10 s | 0.98 s | 10.3 |
