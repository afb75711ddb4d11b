# Device tables of the R flavour against direct operating points, TT

Written by `charge-ledger devices --corner tt --flavour R` from the tables of `charge-ledger sweep --corner tt --flavour R`. Each table holds a one-fin and a two-fin copy with the bulk on the source, in device polarity, and is read by bicubic interpolation with slopes from the table. The limit is the specification's: 1% or 1 pA per fin for the drain, gate and drain-to-bulk (GIDL) currents, 1% or 1e-21 C per fin for the charges qg, qd, qs and qb. The worst error of every figure must meet it or the run fails.

## 1. Grid

| Table | Polarity | Vgs points | Vds points | Vgs range (V) | Vds range (V) |
|---|---|---:|---:|---|---|
| nmos_rvt L=2e-8 | n | 201 | 291 | -1 to 1 | -1 to 1 |
| pmos_rvt L=2e-8 | p | 201 | 291 | -1 to 1 | -1 to 1 |

Vgs steps by 10 mV. Vds steps by 10 mV, and by 1 mV from -50 to 50 mV, so the axis runs through zero with central slopes there. Every table holds a one-fin and a two-fin copy swept together, because the model's qb has a part per device that does not scale with the fin count.

## 2. Points

Each device gets 200 biases, drawn with the fixed seed 0x6368617267650004: 100 over the whole table, 40 with |Vds| below 50 mV, 40 with Vgs from 0 to 0.35 V, in subthreshold, 10 of a 3-fin copy over the whole table, 10 of a 6-fin copy over the whole table. The 3-fin and 6-fin points are compared with the table's fin rule (n fins are 2 - n times the one-fin copy plus n - 1 times the two-fin copy). Every bias lies at least 5% of a step from each grid line of both axes, so none sits on the grid. All points of both devices are solved by one ngspice op with the sweep's tolerances (reltol=1e-6 abstol=1e-12 vntol=1e-9).

## 3. Error over the allowed error

| Device | Figure | below 0.001 | 0.001 to 0.01 | 0.01 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---|
| nmos_rvt L=2e-8 | id | 137 | 23 | 33 | 7 | 0 | 0 | 0.202 |
| nmos_rvt L=2e-8 | ig | 199 | 1 | 0 | 0 | 0 | 0 | 0.001 |
| nmos_rvt L=2e-8 | qg | 196 | 4 | 0 | 0 | 0 | 0 | 0.002 |
| nmos_rvt L=2e-8 | qd | 200 | 0 | 0 | 0 | 0 | 0 | 0.001 |
| nmos_rvt L=2e-8 | qs | 198 | 2 | 0 | 0 | 0 | 0 | 0.002 |
| nmos_rvt L=2e-8 | qb | 187 | 6 | 7 | 0 | 0 | 0 | 0.093 |
| nmos_rvt L=2e-8 | igidl | 200 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| pmos_rvt L=2e-8 | id | 140 | 21 | 29 | 10 | 0 | 0 | 0.219 |
| pmos_rvt L=2e-8 | ig | 199 | 1 | 0 | 0 | 0 | 0 | 0.003 |
| pmos_rvt L=2e-8 | qg | 194 | 6 | 0 | 0 | 0 | 0 | 0.004 |
| pmos_rvt L=2e-8 | qd | 195 | 5 | 0 | 0 | 0 | 0 | 0.001 |
| pmos_rvt L=2e-8 | qs | 197 | 3 | 0 | 0 | 0 | 0 | 0.004 |
| pmos_rvt L=2e-8 | qb | 191 | 5 | 4 | 0 | 0 | 0 | 0.050 |
| pmos_rvt L=2e-8 | igidl | 200 | 0 | 0 | 0 | 0 | 0 | 0.000 |

## 4. Worst point of each figure

- nmos_rvt L=2e-8 id at vgs -0.601832 V, vds -0.678248 V, 1 fin: table -1.758759e-10 A, ngspice -1.762321e-10 A, error 3.561e-13 of 1.762e-12 allowed
- nmos_rvt L=2e-8 ig at vgs -0.901061 V, vds 0.951776 V, 6 fins: table -1.931326e-9 A, ngspice -1.931301e-9 A, error 2.484e-14 of 1.931e-11 allowed
- nmos_rvt L=2e-8 qg at vgs 0.313864 V, vds 0.584909 V, 1 fin: table 7.668991e-19 C, ngspice 7.668869e-19 C, error 1.217e-23 of 7.669e-21 allowed
- nmos_rvt L=2e-8 qd at vgs 0.047329 V, vds -0.198712 V, 1 fin: table -2.797085e-18 C, ngspice -2.797112e-18 C, error 2.763e-23 of 2.797e-20 allowed
- nmos_rvt L=2e-8 qs at vgs 0.047329 V, vds -0.198712 V, 1 fin: table -5.427445e-19 C, ngspice -5.427564e-19 C, error 1.193e-23 of 5.428e-21 allowed
- nmos_rvt L=2e-8 qb at vgs -0.745948 V, vds 0.277353 V, 1 fin: table -6.393507e-21 C, ngspice -6.300516e-21 C, error 9.299e-23 of 1.000e-21 allowed
- nmos_rvt L=2e-8 igidl at vgs 0.653757 V, vds 0.673667 V, 1 fin: table -3.436960e-16 A, ngspice 0.000000e0 A, error 3.437e-16 of 1.000e-12 allowed
- pmos_rvt L=2e-8 id at vgs -0.601832 V, vds -0.678248 V, 1 fin: table -3.242885e-10 A, ngspice -3.250000e-10 A, error 7.115e-13 of 3.250e-12 allowed
- pmos_rvt L=2e-8 ig at vgs -0.901061 V, vds 0.951776 V, 6 fins: table -3.190034e-10 A, ngspice -3.189833e-10 A, error 2.008e-14 of 6.000e-12 allowed
- pmos_rvt L=2e-8 qg at vgs 0.158382 V, vds 0.307833 V, 1 fin: table 1.054319e-19 C, ngspice 1.054363e-19 C, error 4.450e-24 of 1.054e-21 allowed
- pmos_rvt L=2e-8 qd at vgs 0.171167 V, vds 0.170778 V, 1 fin: table -6.704349e-21 C, ngspice -6.702913e-21 C, error 1.436e-24 of 1.000e-21 allowed
- pmos_rvt L=2e-8 qs at vgs 0.047329 V, vds -0.198712 V, 1 fin: table -5.700934e-19 C, ngspice -5.701151e-19 C, error 2.173e-23 of 5.701e-21 allowed
- pmos_rvt L=2e-8 qb at vgs -0.758333 V, vds -0.336265 V, 1 fin: table 3.140229e-20 C, ngspice 3.145229e-20 C, error 5.000e-23 of 1.000e-21 allowed
- pmos_rvt L=2e-8 igidl at vgs 0.037827 V, vds 0.932065 V, 1 fin: table 6.529066e-14 A, ngspice 6.526314e-14 A, error 2.752e-17 of 1.000e-12 allowed

## 5. Centre of every grid cell

A second ngspice session sweeps the centre of every cell of the grid (midway in Vgs and in Vds) for the one-fin and the two-fin copy, and each is compared with the table at the same limit.

| Device | Figure | Points | below 0.001 | 0.001 to 0.01 | 0.01 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| nmos_rvt L=2e-8 | id | 116000 | 93166 | 8898 | 13370 | 566 | 0 | 0 | 0.250 |
| nmos_rvt L=2e-8 | ig | 116000 | 115816 | 184 | 0 | 0 | 0 | 0 | 0.007 |
| nmos_rvt L=2e-8 | qg | 116000 | 114910 | 1038 | 52 | 0 | 0 | 0 | 0.026 |
| nmos_rvt L=2e-8 | qd | 116000 | 115898 | 102 | 0 | 0 | 0 | 0 | 0.003 |
| nmos_rvt L=2e-8 | qs | 116000 | 115812 | 188 | 0 | 0 | 0 | 0 | 0.007 |
| nmos_rvt L=2e-8 | qb | 116000 | 108460 | 4424 | 3116 | 0 | 0 | 0 | 0.081 |
| nmos_rvt L=2e-8 | igidl | 116000 | 115832 | 168 | 0 | 0 | 0 | 0 | 0.004 |
| pmos_rvt L=2e-8 | id | 116000 | 94988 | 8076 | 11470 | 1466 | 0 | 0 | 0.282 |
| pmos_rvt L=2e-8 | ig | 116000 | 115758 | 196 | 46 | 0 | 0 | 0 | 0.037 |
| pmos_rvt L=2e-8 | qg | 116000 | 114706 | 1220 | 74 | 0 | 0 | 0 | 0.027 |
| pmos_rvt L=2e-8 | qd | 116000 | 115844 | 156 | 0 | 0 | 0 | 0 | 0.005 |
| pmos_rvt L=2e-8 | qs | 116000 | 115682 | 314 | 4 | 0 | 0 | 0 | 0.010 |
| pmos_rvt L=2e-8 | qb | 116000 | 108460 | 5800 | 1740 | 0 | 0 | 0 | 0.043 |
| pmos_rvt L=2e-8 | igidl | 116000 | 116000 | 0 | 0 | 0 | 0 | 0 | 0.000 |

- nmos_rvt L=2e-8 id at vgs -0.935000 V, vds -0.995000 V, 1 fin: table -1.205618e-10 A, ngspice -1.202609e-10 A, error 3.009e-13 of 1.203e-12 allowed
- nmos_rvt L=2e-8 ig at vgs -0.995000 V, vds 0.995000 V, 2 fins: table -1.829526e-9 A, ngspice -1.829404e-9 A, error 1.216e-13 of 1.829e-11 allowed
- nmos_rvt L=2e-8 qg at vgs -0.575000 V, vds -0.995000 V, 2 fins: table -1.508097e-20 C, ngspice -1.502946e-20 C, error 5.151e-23 of 2.000e-21 allowed
- nmos_rvt L=2e-8 qd at vgs 0.315000 V, vds 0.315000 V, 2 fins: table -1.613014e-19 C, ngspice -1.612950e-19 C, error 6.417e-24 of 2.000e-21 allowed
- nmos_rvt L=2e-8 qs at vgs -0.005000 V, vds -0.315000 V, 1 fin: table -1.396425e-20 C, ngspice -1.395760e-20 C, error 6.653e-24 of 1.000e-21 allowed
- nmos_rvt L=2e-8 qb at vgs -0.745000 V, vds -0.000500 V, 1 fin: table -6.391101e-21 C, ngspice -6.309705e-21 C, error 8.140e-23 of 1.000e-21 allowed
- nmos_rvt L=2e-8 igidl at vgs 0.955000 V, vds 0.995000 V, 2 fins: table 3.744992e-14 A, ngspice 2.892512e-14 A, error 8.525e-15 of 2.000e-12 allowed
- pmos_rvt L=2e-8 id at vgs -0.955000 V, vds -0.995000 V, 1 fin: table -1.192771e-10 A, ngspice -1.189418e-10 A, error 3.354e-13 of 1.189e-12 allowed
- pmos_rvt L=2e-8 ig at vgs -0.995000 V, vds 0.995000 V, 1 fin: table -3.291492e-10 A, ngspice -3.290286e-10 A, error 1.206e-13 of 3.290e-12 allowed
- pmos_rvt L=2e-8 qg at vgs -0.295000 V, vds -0.565000 V, 2 fins: table -9.612412e-21 C, ngspice -9.667084e-21 C, error 5.467e-23 of 2.000e-21 allowed
- pmos_rvt L=2e-8 qd at vgs 0.275000 V, vds 0.285000 V, 2 fins: table 4.073727e-20 C, ngspice 4.074681e-20 C, error 9.547e-24 of 2.000e-21 allowed
- pmos_rvt L=2e-8 qs at vgs -0.005000 V, vds -0.285000 V, 1 fin: table -4.956701e-20 C, ngspice -4.955695e-20 C, error 1.007e-23 of 1.000e-21 allowed
- pmos_rvt L=2e-8 qb at vgs -0.705000 V, vds -0.000500 V, 2 fins: table -6.601337e-21 C, ngspice -6.515437e-21 C, error 8.590e-23 of 2.000e-21 allowed
- pmos_rvt L=2e-8 igidl at vgs 0.135000 V, vds 0.995000 V, 1 fin: table 9.707563e-15 A, ngspice 9.611277e-15 A, error 9.629e-17 of 1.000e-12 allowed

## 6. Misses

None.
