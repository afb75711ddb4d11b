# Device tables of the L flavour against direct operating points, TT

Written by `charge-ledger devices --corner tt --flavour L` from the tables of `charge-ledger sweep --corner tt --flavour L`. Each table holds a one-fin and a two-fin copy with the bulk on the source, in device polarity, and is read by bicubic interpolation with slopes from the table. The limit is the specification's: 1% or 1 pA per fin for the drain, gate and drain-to-bulk (GIDL) currents, 1% or 1e-21 C per fin for the charges qg, qd, qs and qb. The worst error of every figure must meet it or the run fails.

## 1. Grid

| Table | Polarity | Vgs points | Vds points | Vgs range (V) | Vds range (V) |
|---|---|---:|---:|---|---|
| nmos_lvt L=2e-8 | n | 201 | 291 | -1 to 1 | -1 to 1 |
| pmos_lvt L=2e-8 | p | 201 | 291 | -1 to 1 | -1 to 1 |

Vgs steps by 10 mV. Vds steps by 10 mV, and by 1 mV from -50 to 50 mV, so the axis runs through zero with central slopes there. Every table holds a one-fin and a two-fin copy swept together, because the model's qb has a part per device that does not scale with the fin count.

## 2. Points

Each device gets 200 biases, drawn with the fixed seed 0x6368617267650004: 100 over the whole table, 40 with |Vds| below 50 mV, 40 with Vgs from 0 to 0.35 V, in subthreshold, 10 of a 3-fin copy over the whole table, 10 of a 6-fin copy over the whole table. The 3-fin and 6-fin points are compared with the table's fin rule (n fins are 2 - n times the one-fin copy plus n - 1 times the two-fin copy). Every bias lies at least 5% of a step from each grid line of both axes, so none sits on the grid. All points of both devices are solved by one ngspice op with the sweep's tolerances (reltol=1e-6 abstol=1e-12 vntol=1e-9).

## 3. Error over the allowed error

| Device | Figure | below 0.001 | 0.001 to 0.01 | 0.01 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---|
| nmos_lvt L=2e-8 | id | 140 | 21 | 32 | 7 | 0 | 0 | 0.199 |
| nmos_lvt L=2e-8 | ig | 199 | 1 | 0 | 0 | 0 | 0 | 0.001 |
| nmos_lvt L=2e-8 | qg | 194 | 6 | 0 | 0 | 0 | 0 | 0.010 |
| nmos_lvt L=2e-8 | qd | 198 | 2 | 0 | 0 | 0 | 0 | 0.003 |
| nmos_lvt L=2e-8 | qs | 199 | 1 | 0 | 0 | 0 | 0 | 0.003 |
| nmos_lvt L=2e-8 | qb | 183 | 3 | 10 | 4 | 0 | 0 | 0.149 |
| nmos_lvt L=2e-8 | igidl | 200 | 0 | 0 | 0 | 0 | 0 | 0.000 |
| pmos_lvt L=2e-8 | id | 147 | 15 | 29 | 9 | 0 | 0 | 0.201 |
| pmos_lvt L=2e-8 | ig | 199 | 1 | 0 | 0 | 0 | 0 | 0.002 |
| pmos_lvt L=2e-8 | qg | 194 | 5 | 1 | 0 | 0 | 0 | 0.017 |
| pmos_lvt L=2e-8 | qd | 198 | 2 | 0 | 0 | 0 | 0 | 0.008 |
| pmos_lvt L=2e-8 | qs | 200 | 0 | 0 | 0 | 0 | 0 | 0.001 |
| pmos_lvt L=2e-8 | qb | 187 | 8 | 5 | 0 | 0 | 0 | 0.048 |
| pmos_lvt L=2e-8 | igidl | 200 | 0 | 0 | 0 | 0 | 0 | 0.000 |

## 4. Worst point of each figure

- nmos_lvt L=2e-8 id at vgs -0.601832 V, vds -0.678248 V, 1 fin: table -2.267523e-9 A, ngspice -2.272051e-9 A, error 4.528e-12 of 2.272e-11 allowed
- nmos_lvt L=2e-8 ig at vgs -0.901061 V, vds 0.951776 V, 6 fins: table -1.243971e-9 A, ngspice -1.243956e-9 A, error 1.480e-14 of 1.244e-11 allowed
- nmos_lvt L=2e-8 qg at vgs 0.158382 V, vds 0.307833 V, 1 fin: table 1.146385e-19 C, ngspice 1.146496e-19 C, error 1.107e-23 of 1.146e-21 allowed
- nmos_lvt L=2e-8 qd at vgs 0.171167 V, vds 0.170778 V, 1 fin: table -1.070175e-20 C, ngspice -1.069841e-20 C, error 3.338e-24 of 1.000e-21 allowed
- nmos_lvt L=2e-8 qs at vgs 0.040950 V, vds -0.191688 V, 1 fin: table -5.134118e-19 C, ngspice -5.133978e-19 C, error 1.396e-23 of 5.134e-21 allowed
- nmos_lvt L=2e-8 qb at vgs -0.857201 V, vds -0.969358 V, 6 fins: table 3.744172e-19 C, ngspice 3.753102e-19 C, error 8.930e-22 of 6.000e-21 allowed
- nmos_lvt L=2e-8 igidl at vgs 0.666819 V, vds 0.765380 V, 1 fin: table 7.369071e-16 A, ngspice 2.513922e-16 A, error 4.855e-16 of 1.000e-12 allowed
- pmos_lvt L=2e-8 id at vgs -0.601832 V, vds -0.678248 V, 1 fin: table -3.240362e-9 A, ngspice -3.246904e-9 A, error 6.541e-12 of 3.247e-11 allowed
- pmos_lvt L=2e-8 ig at vgs -0.901061 V, vds 0.951776 V, 6 fins: table -2.573544e-10 A, ngspice -2.573410e-10 A, error 1.342e-14 of 6.000e-12 allowed
- pmos_lvt L=2e-8 qg at vgs 0.158382 V, vds 0.307833 V, 1 fin: table 1.415289e-19 C, ngspice 1.415532e-19 C, error 2.433e-23 of 1.416e-21 allowed
- pmos_lvt L=2e-8 qd at vgs 0.171167 V, vds 0.170778 V, 1 fin: table -2.424594e-20 C, ngspice -2.423791e-20 C, error 8.025e-24 of 1.000e-21 allowed
- pmos_lvt L=2e-8 qs at vgs 0.047329 V, vds -0.198712 V, 1 fin: table -7.182807e-19 C, ngspice -7.182739e-19 C, error 6.801e-24 of 7.183e-21 allowed
- pmos_lvt L=2e-8 qb at vgs -0.812642 V, vds 0.503835 V, 1 fin: table 2.456863e-20 C, ngspice 2.452047e-20 C, error 4.816e-23 of 1.000e-21 allowed
- pmos_lvt L=2e-8 igidl at vgs 0.037827 V, vds 0.932065 V, 1 fin: table 7.597848e-16 A, ngspice 7.343113e-16 A, error 2.547e-17 of 1.000e-12 allowed

## 5. Centre of every grid cell

A second ngspice session sweeps the centre of every cell of the grid (midway in Vgs and in Vds) for the one-fin and the two-fin copy, and each is compared with the table at the same limit.

| Device | Figure | Points | below 0.001 | 0.001 to 0.01 | 0.01 to 0.1 | 0.1 to 0.5 | 0.5 to 1 | above 1 (miss) | Worst |
|---|---|---:|---:|---:|---:|---:|---:|---:|---|
| nmos_lvt L=2e-8 | id | 116000 | 93286 | 8712 | 13472 | 530 | 0 | 0 | 0.417 |
| nmos_lvt L=2e-8 | ig | 116000 | 115818 | 182 | 0 | 0 | 0 | 0 | 0.006 |
| nmos_lvt L=2e-8 | qg | 116000 | 114918 | 1026 | 56 | 0 | 0 | 0 | 0.022 |
| nmos_lvt L=2e-8 | qd | 116000 | 115888 | 112 | 0 | 0 | 0 | 0 | 0.003 |
| nmos_lvt L=2e-8 | qs | 116000 | 115810 | 190 | 0 | 0 | 0 | 0 | 0.007 |
| nmos_lvt L=2e-8 | qb | 116000 | 107880 | 4640 | 3480 | 0 | 0 | 0 | 0.084 |
| nmos_lvt L=2e-8 | igidl | 116000 | 115794 | 206 | 0 | 0 | 0 | 0 | 0.004 |
| pmos_lvt L=2e-8 | id | 116000 | 94903 | 8127 | 11552 | 1418 | 0 | 0 | 0.457 |
| pmos_lvt L=2e-8 | ig | 116000 | 115826 | 140 | 34 | 0 | 0 | 0 | 0.031 |
| pmos_lvt L=2e-8 | qg | 116000 | 114692 | 1234 | 74 | 0 | 0 | 0 | 0.027 |
| pmos_lvt L=2e-8 | qd | 116000 | 115818 | 182 | 0 | 0 | 0 | 0 | 0.005 |
| pmos_lvt L=2e-8 | qs | 116000 | 115682 | 314 | 4 | 0 | 0 | 0 | 0.010 |
| pmos_lvt L=2e-8 | qb | 116000 | 108460 | 5220 | 2320 | 0 | 0 | 0 | 0.030 |
| pmos_lvt L=2e-8 | igidl | 116000 | 116000 | 0 | 0 | 0 | 0 | 0 | 0.000 |

- nmos_lvt L=2e-8 id at vgs -0.995000 V, vds -0.985000 V, 2 fins: table -2.267119e-10 A, ngspice -2.276615e-10 A, error 9.496e-13 of 2.277e-12 allowed
- nmos_lvt L=2e-8 ig at vgs -0.995000 V, vds 0.995000 V, 2 fins: table -1.144720e-9 A, ngspice -1.144649e-9 A, error 7.060e-14 of 1.145e-11 allowed
- nmos_lvt L=2e-8 qg at vgs -0.255000 V, vds -0.495000 V, 2 fins: table 1.098705e-19 C, ngspice 1.098273e-19 C, error 4.320e-23 of 2.000e-21 allowed
- nmos_lvt L=2e-8 qd at vgs 0.245000 V, vds 0.245000 V, 1 fin: table -7.185529e-20 C, ngspice -7.185215e-20 C, error 3.140e-24 of 1.000e-21 allowed
- nmos_lvt L=2e-8 qs at vgs -0.005000 V, vds -0.255000 V, 2 fins: table -5.138199e-20 C, ngspice -5.136884e-20 C, error 1.315e-23 of 2.000e-21 allowed
- nmos_lvt L=2e-8 qb at vgs -0.815000 V, vds 0.000500 V, 1 fin: table -6.323493e-21 C, ngspice -6.239518e-21 C, error 8.398e-23 of 1.000e-21 allowed
- nmos_lvt L=2e-8 igidl at vgs 0.895000 V, vds 0.995000 V, 1 fin: table 4.886804e-15 A, ngspice 1.371816e-15 A, error 3.515e-15 of 1.000e-12 allowed
- pmos_lvt L=2e-8 id at vgs -0.995000 V, vds -0.975000 V, 1 fin: table -1.199978e-10 A, ngspice -1.205488e-10 A, error 5.510e-13 of 1.205e-12 allowed
- pmos_lvt L=2e-8 ig at vgs -0.995000 V, vds 0.995000 V, 2 fins: table -4.713776e-10 A, ngspice -4.712334e-10 A, error 1.442e-13 of 4.712e-12 allowed
- pmos_lvt L=2e-8 qg at vgs -0.235000 V, vds -0.445000 V, 1 fin: table -3.922968e-20 C, ngspice -3.925705e-20 C, error 2.736e-23 of 1.000e-21 allowed
- pmos_lvt L=2e-8 qd at vgs 0.225000 V, vds 0.235000 V, 1 fin: table 1.245609e-21 C, ngspice 1.250261e-21 C, error 4.652e-24 of 1.000e-21 allowed
- pmos_lvt L=2e-8 qs at vgs -0.015000 V, vds -0.235000 V, 1 fin: table 7.171516e-20 C, ngspice 7.172524e-20 C, error 1.008e-23 of 1.000e-21 allowed
- pmos_lvt L=2e-8 qb at vgs -0.765000 V, vds 0.000500 V, 1 fin: table -6.774019e-21 C, ngspice -6.744291e-21 C, error 2.973e-23 of 1.000e-21 allowed
- pmos_lvt L=2e-8 igidl at vgs 0.075000 V, vds 0.995000 V, 2 fins: table 2.389498e-14 A, ngspice 2.370127e-14 A, error 1.937e-16 of 2.000e-12 allowed

## 6. Misses

None.
