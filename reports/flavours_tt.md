# Flavours at TT

Written by `charge-ledger all --flavour R --flavour L --corner tt` at commit c611044 from the solver ledgers and timing of the flavours that this run wrote (R, L). Generated; do not edit.

The run did not write SL, so its columns stand as a dash.

## 1. Energy of an output move

The mean e_total of the output-moving study columns of each cell, in fJ, with the column count.

| Cell | Columns | R | L | SL |
|---|---:|---:|---:|---:|
| DFFHQNx1 | 2 | 1.822 | 1.885 | - |
| DFFHQNx2 | 2 | 1.992 | 2.177 | - |
| DHLx1 | 4 | 1.564 | 1.605 | - |
| DLLx1 | 4 | 1.567 | 1.606 | - |
| ICGx1 | 3 | 1.838 | 1.887 | - |
| SDFHx1 | 4 | 1.854 | 1.919 | - |

## 2. Delay of an output move

The mean delay from the event edge (CLK, or D of a transparent latch) to the output's 50% point over the same columns, in ps.

| Cell | Columns | R | L | SL |
|---|---:|---:|---:|---:|
| DFFHQNx1 | 2 | 60.419 | 47.036 | - |
| DFFHQNx2 | 2 | 63.478 | 48.484 | - |
| DHLx1 | 4 | 38.535 | 30.749 | - |
| DLLx1 | 4 | 39.065 | 31.082 | - |
| ICGx1 | 3 | 23.486 | 18.793 | - |
| SDFHx1 | 4 | 62.202 | 48.313 | - |

## 3. Leakage

The mean leakage power over the cell's stable states, in nW.

| Cell | Columns | R | L | SL |
|---|---:|---:|---:|---:|
| DFFHQNx1 | 2 | 0.167 | 1.498 | - |
| DFFHQNx2 | 2 | 0.204 | 1.836 | - |
| DHLx1 | 4 | 0.138 | 1.249 | - |
| DLLx1 | 4 | 0.138 | 1.248 | - |
| ICGx1 | 3 | 0.232 | 2.109 | - |
| SDFHx1 | 4 | 0.196 | 1.760 | - |
