# Solver ledger against ngspice, TT

Written by `charge-ledger compare --corner tt`. Every figure of every ledger entry of the solver is held against the ngspice run of the same deck text, to the specification's limits: energies 5% or 0.1 fJ, charges 5% or 0.15 fC, the VDD current peak 5% or 2 uA, delays 5% or 2 ps and leakage per state 5%. A cell whose solver ledger misses is left out of the published ledger.

## 1. Error over the allowed error

The table gives, per figure, how many entries of all cells fall in each bin.

| Figure | Entries | below 0.01 | 0.01 to 0.05 | 0.05 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| e_input | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.006 |
| e_clock | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.004 |
| e_internal | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.007 |
| e_output | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| e_total | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.007 |
| q_vdd | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.006 |
| q_vss | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.007 |
| i_peak | 16 | 9 | 2 | 5 | 0 | 0 | 0 | 0.096 |
| t_event | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0.003 |
| leakage | 16 | 12 | 4 | 0 | 0 | 0 | 0 | 0.019 |
| t_dq | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0.005 |

## 2. Worst entry of each figure

- DFFHQNx1_ASAP7_75t_R 000>010 e_input: solver 0.6176 fJ, ngspice 0.6182 fJ, error 0.0006 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 000>100 e_clock: solver 0.3643 fJ, ngspice 0.3639 fJ, error 0.0004 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 101>001 e_internal: solver 1.1655 fJ, ngspice 1.1661 fJ, error 0.0007 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 100>000 e_output: solver -0.0000 fJ, ngspice 0.0000 fJ, error 0.0000 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 101>001 e_total: solver 1.0963 fJ, ngspice 1.0970 fJ, error 0.0007 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 101>001 q_vdd: solver 1.6650 fC, ngspice 1.6659 fC, error 0.0009 of 0.1500 allowed
- DFFHQNx1_ASAP7_75t_R 111>011 q_vss: solver 0.7599 fC, ngspice 0.7608 fC, error 0.0010 of 0.1500 allowed
- DFFHQNx1_ASAP7_75t_R 111>101 i_peak: solver 40.0340 uA, ngspice 40.2270 uA, error 0.1930 of 2.0113 allowed
- DFFHQNx1_ASAP7_75t_R 010>111 t_event: solver 60.5020 ps, ngspice 60.5100 ps, error 0.0080 of 3.0255 allowed
- DFFHQNx1_ASAP7_75t_R 101>001 leakage: solver 0.1901 nW, ngspice 0.1899 nW, error 0.0002 of 0.0095 allowed
- DFFHQNx1_ASAP7_75t_R D-to-Q, data rise t_dq: solver 75.7270 ps, ngspice 75.7070 ps, error 0.0200 of 3.7853 allowed

## 3. Misses

None.

## 4. Speed

Wall time of the ledger benches, each on one core, summed per cell in the run that wrote this report.

| Cell | Benches | ngspice | Solver | Ratio |
|---|---:|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | 16 | 33.97 s | 8.93 s | 3.8 |
