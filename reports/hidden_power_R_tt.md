# Hidden power of four groups, R flavour, TT

## 1. Finding

The four hidden-power sums are the rise_power and fall_power of one `when` group at the 5 ps point of the written Liberty, because the Liberty lists each group under related_pg_pin VDD only. Each was simulated a second time in ngspice with the hand-written benches in `tests/cases/hidden/`, at 5 ps ramps, the 2.45884 fF set-up load and the side pins at the levels of the `when`. In each bench the stored state is written by its clock edge at 300 ps, and the first edge follows at 1000 ps.

The clock gate's two groups read low because of the walk. Its ENA fall under CLK & !SE & GCLK was reached from a state whose latch input stack (the series devices of the clocked inverter that float while CLK is high) had been discharged by the SE fall and ENA rise just before it. The same edge from a state written by the clock draws 0.385 fJ against 0.352 fJ in the walk, and ngspice and the solver agree on the walk (0.3900 and 0.3906 fJ for the sum). Every hidden transition is now measured on a bench of its own, with its from-state written by the set-up edges as in the ledger benches, which moved the two ICGx1 sums to 0.4257 and 0.4638 fJ on the solver against 0.4229 and 0.4624 fJ from the second simulation.

The latch groups are not short of energy in the own benches. DHLx1's pair was already the first step of its walk, and the second simulation gives 0.0378 fJ against 0.0376 fJ for the walk on ngspice at a 0.1 ps step. DLLx1's second simulation gives 0.0130 to 0.0182 fJ with the start time and window, and never reaches 0.0216 fJ. The `.meas integ` sum at the 1 ps step reads up to 0.0010 fJ below the same deck at 0.1 ps or below an integrating capacitor on the supply current, and the solver reads 0.0023 fJ above ngspice on DLLx1's walk. Both stay within the 0.01 fJ limit for hidden power.

## 2. Probes

All figures are V times the VDD charge of the pair (fall plus rise) in fJ, leakage not subtracted unless stated. The timing files were written by `charge-ledger --build build timing --cell CELL --engine ENGINE` at commit 6ba54f3 (before) and at this change (after). The hand-written benches were run with `ngspice -b` in their own run folder after their fields were filled, at the maximum step given. The probes are listed below.

| Group | Probe | Step | Sum (fJ) |
|---|---|---|---:|
| DLLx1 D, CLK & Q | walk, solver, 6ba54f3 | 1 ps | 0.01817 |
| DLLx1 D, CLK & Q | walk, ngspice, 6ba54f3 | 1 ps | 0.01582 |
| DLLx1 D, CLK & Q | walk deck, ngspice, integrating capacitor | 1 ps | 0.01683 |
| DLLx1 D, CLK & Q | walk deck, ngspice | 0.1 ps | 0.01691 |
| DLLx1 D, CLK & Q | hand bench, first edge at 1 ns, 200 ps windows | 1 ps | 0.01458 |
| DLLx1 D, CLK & Q | hand bench, the same | 0.1 ps | 0.01560 |
| DLLx1 D, CLK & Q | hand bench, the same | 2 ps | 0.01673 |
| DLLx1 D, CLK & Q | hand bench, the same | 10 ps | 0.02081 |
| DLLx1 D, CLK & Q | hand bench, first edge at 100 ns | 1 ps | 0.01305 |
| DLLx1 D, CLK & Q | hand bench, 5 ns windows, DC leakage subtracted | 1 ps | 0.0182 |
| DLLx1 D, CLK & Q | own bench per transition, solver, this change | 1 ps | 0.01963 |
| DHLx1 D, !CLK & !Q | walk, solver, 6ba54f3 | 1 ps | 0.03910 |
| DHLx1 D, !CLK & !Q | walk, ngspice, 6ba54f3 | 1 ps | 0.03664 |
| DHLx1 D, !CLK & !Q | walk deck, ngspice | 0.1 ps | 0.03759 |
| DHLx1 D, !CLK & !Q | hand bench, first edge at 1 ns | 0.1 ps | 0.03777 |
| DHLx1 D, !CLK & !Q | own bench per transition, solver, this change | 1 ps | 0.03973 |
| ICGx1 ENA, CLK & !SE & GCLK | walk, solver, 6ba54f3 | 1 ps | 0.39064 |
| ICGx1 ENA, CLK & !SE & GCLK | walk, ngspice, 6ba54f3 | 1 ps | 0.38995 |
| ICGx1 ENA, CLK & !SE & GCLK | walk deck, ngspice | 0.1 ps | 0.39074 |
| ICGx1 ENA, CLK & !SE & GCLK | hand bench, first edge at 1 ns | 1 ps | 0.42288 |
| ICGx1 ENA, CLK & !SE & GCLK | hand bench, integrating capacitor | 0.25 ps | 0.42388 |
| ICGx1 ENA, CLK & !SE & GCLK | own bench per transition, solver, this change | 1 ps | 0.42566 |
| ICGx1 SE, CLK & !ENA & GCLK | walk, solver, 6ba54f3 | 1 ps | 0.42851 |
| ICGx1 SE, CLK & !ENA & GCLK | walk, ngspice, 6ba54f3 | 1 ps | 0.42682 |
| ICGx1 SE, CLK & !ENA & GCLK | hand bench, first edge at 1 ns | 0.1 ps | 0.46237 |
| ICGx1 SE, CLK & !ENA & GCLK | own bench per transition, solver, this change | 1 ps | 0.46377 |

## 3. After the change

In the clean-clone CI run of commit 2be3e3e on eight cores, the written Liberty gives the four sums below at the 5 ps point. The timing sample of that run held every hidden-power group of every cell to ngspice at 5, 40 and 320 ps within 2% or 0.01 fJ (579 points, the worst at 0.602 of its limit), and `signoff` arcs passed all 157 of its items.

| Group | Before (walk) | After (bench per transition) |
|---|---:|---:|
| DLLx1 D, CLK & Q | 0.01817 | 0.01963 |
| DHLx1 D, !CLK & !Q | 0.03910 | 0.03973 |
| ICGx1 ENA, CLK & !SE & GCLK | 0.39064 | 0.42567 |
| ICGx1 SE, CLK & !ENA & GCLK | 0.42851 | 0.46377 |

A bench per transition costs more runs than one walk per pin. ICGx1 goes from 21 to 203 hidden-power runs (29 transitions at 7 slews), and SDFHx1 to 840 (120 transitions).
