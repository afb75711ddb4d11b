# Solver ledger against ngspice, TT

Written by `charge-ledger compare --corner tt`. Every figure of every ledger entry of the solver is held against the ngspice run of the same deck text, to the specification's limits: energies 5% or 0.1 fJ, charges 5% or 0.15 fC, the VDD current peak 5% or 2 uA, delays 5% or 2 ps and leakage per state 5%. A cell whose solver ledger misses is left out of the published ledger.

## 1. Error over the allowed error

The table gives, per figure, how many entries of all cells fall in each bin.

| Figure | Entries | below 0.01 | 0.01 to 0.05 | 0.05 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| e_input | 16 | 12 | 4 | 0 | 0 | 0 | 0 | 0.012 |
| e_clock | 16 | 15 | 1 | 0 | 0 | 0 | 0 | 0.010 |
| e_internal | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.006 |
| e_output | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| e_total | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.008 |
| q_vdd | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.006 |
| q_vss | 16 | 16 | 0 | 0 | 0 | 0 | 0 | 0.008 |
| i_peak | 16 | 3 | 6 | 1 | 5 | 0 | 1 | 1.539 |
| t_event | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0.009 |
| leakage | 16 | 0 | 0 | 0 | 2 | 3 | 11 | 2.341 |
| t_dq | 2 | 2 | 0 | 0 | 0 | 0 | 0 | 0.001 |

## 2. Worst entry of each figure

- DFFHQNx1_ASAP7_75t_R 000>010 e_input: solver 0.6170 fJ, ngspice 0.6182 fJ, error 0.0012 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 000>100 e_clock: solver 0.3649 fJ, ngspice 0.3639 fJ, error 0.0010 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 111>011 e_internal: solver 0.7405 fJ, ngspice 0.7411 fJ, error 0.0006 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 100>000 e_output: solver -0.0000 fJ, ngspice 0.0000 fJ, error 0.0000 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 000>010 e_total: solver 0.8948 fJ, ngspice 0.8956 fJ, error 0.0008 of 0.1000 allowed
- DFFHQNx1_ASAP7_75t_R 111>011 q_vdd: solver 1.0579 fC, ngspice 1.0587 fC, error 0.0009 of 0.1500 allowed
- DFFHQNx1_ASAP7_75t_R 111>011 q_vss: solver 0.7596 fC, ngspice 0.7608 fC, error 0.0012 of 0.1500 allowed
- DFFHQNx1_ASAP7_75t_R 111>101 i_peak: solver 37.1310 uA, ngspice 40.2270 uA, error 3.0960 of 2.0113 allowed
- DFFHQNx1_ASAP7_75t_R 010>111 t_event: solver 60.4840 ps, ngspice 60.5100 ps, error 0.0260 of 3.0255 allowed
- DFFHQNx1_ASAP7_75t_R 111>011 leakage: solver 0.1543 nW, ngspice 0.1748 nW, error 0.0205 of 0.0087 allowed
- DFFHQNx1_ASAP7_75t_R D-to-Q, data rise t_dq: solver 75.7110 ps, ngspice 75.7070 ps, error 0.0040 of 3.7853 allowed

## 3. Misses

- DFFHQNx1_ASAP7_75t_R 000>100 leakage: solver 0.1338 nW, ngspice 0.1463 nW, error 0.0125 of 0.0073 allowed
- DFFHQNx1_ASAP7_75t_R 001>100 leakage: solver 0.1338 nW, ngspice 0.1463 nW, error 0.0125 of 0.0073 allowed
- DFFHQNx1_ASAP7_75t_R 100>000 leakage: solver 0.1505 nW, ngspice 0.1631 nW, error 0.0126 of 0.0082 allowed
- DFFHQNx1_ASAP7_75t_R 110>010 leakage: solver 0.1746 nW, ngspice 0.1872 nW, error 0.0126 of 0.0094 allowed
- DFFHQNx1_ASAP7_75t_R 101>001 leakage: solver 0.1739 nW, ngspice 0.1899 nW, error 0.0161 of 0.0095 allowed
- DFFHQNx1_ASAP7_75t_R 111>011 leakage: solver 0.1543 nW, ngspice 0.1748 nW, error 0.0205 of 0.0087 allowed
- DFFHQNx1_ASAP7_75t_R 000>010 leakage: solver 0.1746 nW, ngspice 0.1872 nW, error 0.0126 of 0.0094 allowed
- DFFHQNx1_ASAP7_75t_R 001>011 leakage: solver 0.1543 nW, ngspice 0.1748 nW, error 0.0205 of 0.0087 allowed
- DFFHQNx1_ASAP7_75t_R 010>000 leakage: solver 0.1505 nW, ngspice 0.1631 nW, error 0.0126 of 0.0082 allowed
- DFFHQNx1_ASAP7_75t_R 110>100 leakage: solver 0.1338 nW, ngspice 0.1463 nW, error 0.0125 of 0.0073 allowed
- DFFHQNx1_ASAP7_75t_R 111>101 i_peak: solver 37.1310 uA, ngspice 40.2270 uA, error 3.0960 of 2.0113 allowed
- DFFHQNx1_ASAP7_75t_R 011>001 leakage: solver 0.1739 nW, ngspice 0.1899 nW, error 0.0161 of 0.0095 allowed

## 4. Speed

Wall time of the ledger benches, each on one core, summed per cell in the run that wrote this report.

| Cell | Benches | ngspice | Solver | Ratio |
|---|---:|---:|---:|---:|
| DFFHQNx1_ASAP7_75t_R | 16 | 33.97 s | 6.13 s | 5.5 |
