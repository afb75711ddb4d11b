# Solver ledger against ngspice, TT

Written by `charge-ledger all`. Every figure of every ledger entry of the solver is held against the ngspice run of the same deck text, to the specification's limits: energies 5% or 0.1 fJ, charges 5% or 0.15 fC, the VDD current peak 5% or 2 uA, delays 5% or 2 ps and leakage per state 5%. A cell whose solver ledger misses is left out of the published ledger.

## 1. Error over the allowed error

The table gives, per figure, how many entries of all cells fall in each bin.

| Figure | Entries | below 0.01 | 0.01 to 0.05 | 0.05 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| e_input | 56 | 56 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| e_clock | 56 | 56 | 0 | 0 | 0 | 0 | 0 | 0.002 |
| e_internal | 56 | 56 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| e_output | 56 | 56 | 0 | 0 | 0 | 0 | 0 | 0.001 |
| e_total | 56 | 56 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| q_vdd | 56 | 56 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| q_vss | 56 | 56 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| i_peak | 56 | 23 | 29 | 4 | 0 | 0 | 0 | 0.075 |
| t_event | 12 | 12 | 0 | 0 | 0 | 0 | 0 | 0.005 |
| leakage | 56 | 39 | 17 | 0 | 0 | 0 | 0 | 0.022 |
| t_dq | 8 | 8 | 0 | 0 | 0 | 0 | 0 | 0.003 |

## 2. Worst entry of each figure

- DLLx1_ASAP7_75t_R 000>011 e_input: solver 0.2783 fJ, ngspice 0.2787 fJ, error 0.0004 of 0.1000 allowed
- DFFHQNx2_ASAP7_75t_R 010>111 e_clock: solver 0.2374 fJ, ngspice 0.2372 fJ, error 0.0002 of 0.1000 allowed
- DHLx1_ASAP7_75t_R 001>011 e_internal: solver -0.0780 fJ, ngspice -0.0784 fJ, error 0.0004 of 0.1000 allowed
- DHLx1_ASAP7_75t_R 010>111 e_output: solver 0.6024 fJ, ngspice 0.6024 fJ, error 0.0001 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 111>011 e_total: solver 0.7699 fJ, ngspice 0.7702 fJ, error 0.0004 of 0.1000 allowed
- DFFHQNx2_ASAP7_75t_R 101>111 q_vdd: solver -0.1170 fC, ngspice -0.1177 fC, error 0.0006 of 0.1500 allowed
- DFFHQNx1_ASAP7_75t_R 010>000 q_vss: solver 0.2838 fC, ngspice 0.2831 fC, error 0.0007 of 0.1500 allowed
- DFFHQNx1_ASAP7_75t_R 010>000 i_peak: solver 51.0320 uA, ngspice 50.8420 uA, error 0.1900 of 2.5421 allowed
- DHLx1_ASAP7_75t_R 010>111 t_event: solver 45.8570 ps, ngspice 45.8450 ps, error 0.0120 of 2.2923 allowed
- DLLx1_ASAP7_75t_R 110>011 leakage: solver 0.1384 nW, ngspice 0.1383 nW, error 0.0002 of 0.0069 allowed
- DFFHQNx2_ASAP7_75t_R D-to-Q, data rise t_dq: solver 80.5330 ps, ngspice 80.5200 ps, error 0.0130 of 4.0260 allowed

## 3. Misses

None.

## 4. Speed

Wall time of the ledger benches, each on one core, summed per cell in the run that wrote this report.

| Cell | Benches | ngspice | Solver | Ratio |
|---|---:|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | 16 | 32.25 s | 1.21 s | 26.8 |
| DFFHQNx2_ASAP7_75t_R | 16 | 33.05 s | 1.15 s | 28.8 |
| DHLx1_ASAP7_75t_R | 12 | 17.31 s | 0.56 s | 30.7 |
| DLLx1_ASAP7_75t_R | 12 | 16.71 s | 0.52 s | 32.2 |
