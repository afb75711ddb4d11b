# charge-ledger

charge-ledger measures the energy, supply charge and peak supply current of every state transition of the ASAP7 flip-flops, latches and clock gate, and writes Liberty that OpenSTA and Yosys read. It follows the state-transition method of "Activity-Sensitive Flip-Flop and Latch Selection for Reduced Energy" (Heo, Krashinsky and Asanović, ARVLSI 2001). Every figure comes from the project's own runs on the kit's extracted netlists of each flavour, made by its table-model solver and held to ngspice runs of the same decks. Those ngspice runs form a committed reference of each library (`tests/cases/reference/`), run in full once and held to today's decks by digest, and a fixed sample of it runs on ngspice again on every landing.

## 1. Set-up and use

Two commands do all set-up on a fresh machine of this kind, from the root of a clone.

| Purpose | Command |
|---|---|
| Main job on its default, the six cells of every flavour and corner built so far (today the R flavour at TT; a library not built yet stands in `signoff/pending`) | `bash scripts/main.sh` |
| All tests, the characterisation, tool reads and sign-off | `bash scripts/check.sh` |

CI runs `bash .ci/run`, which prints `signoff/pending`, fails when an accuracy gate stands on it, and then runs the second command. The Rust build keeps its cargo home in `.cargo-home` inside the clone. The kit is read from `$PDK_ROOT/asap7` and the kit's NLDM Liberty and LEF from `$FLOW_HOME/platforms/asap7`. `signoff` is the project's sign-off, and only a last line `SIGNOFF PASS` of its run is signed off.

## 2. Tools

The tools below must be on the PATH. `scripts/install.sh` checks for each and stops when one is missing, except those that Debian serves, which it installs.

| Tool | Source | Use |
|---|---|---|
| ngspice 45 with OSDI | the machine | every simulation, through the kit's `bsimcmg.osdi` |
| `signoff` | the machine | sign-off of the written Liberty; only a last line `SIGNOFF PASS` is signed off |
| OpenSTA (`sta`) | the machine | reads the Liberty, times and powers a one-flop design at two data activities and times two flip-flops clocked through ICGx1, with the gating check at ENA |
| Yosys | the machine | maps a four-bit counter with `dfflibmap` on the Liberty |
| Icarus Verilog | the machine, or Debian's `iverilog` when missing | simulates the mapped counter against its RTL |
| gzip, rsync, gawk | Debian | unpack the kit's Liberty, copy the locked sign-off files, scripts |

The crate uses clap, nom, rayon and anyhow, and the solver uses faer and nalgebra. faer gives the sparse LU with a symbolic factorisation that is kept for the whole run, which nalgebra does not have. nalgebra holds the solver's state vectors and checks faer's solutions against a dense LU in the unit tests.

## 3. Stages

The binary `charge-ledger` has one subcommand per stage. Each stage runs one library, a flavour (`--flavour R`, `L` or `SL`) at a corner (`--corner tt`, `ff` or `ss`), and writes under `build/` in folders that name both. The defaults are R and tt. A cell is named by its full name (`DFFHQNx1_ASAP7_75t_L`) or by its base name (`DFFHQNx1`), which takes the suffix of the library's flavour, and a cell of another flavour is an error. The table below gives the paths of the R flavour at TT.

| Subcommand | Writes |
|---|---|
| `sweep` | one ngspice session over Vgs and Vds for every device model and gate length of the cells, one table each in `build/devices/tt/MODEL_LENGTH.tbl` |
| `devices` | the tables against direct ngspice operating points at 200 drawn biases per device and at the centre of every grid cell, in `reports/devices_R_tt.md`; a miss fails |
| `solver-proof` | the solver against ngspice on INVx1 and a five-stage chain (transfer curve, delay, slew, supply charge and peak current at the points of `tests/cases/solver_points.txt`), a hand calculation of the load's charge and the speed of both engines, in `reports/solver_R_tt.md`; a miss fails |
| `device-sample` | the committed table window and direct probes of `tests/cases/` that the unit tests read |
| `setup` | INVx1 input capacitance, load and clock buffer fins on ngspice, and the energy window on the solver, one file per cell in `build/setup/tt/R/CELL.toml`, which every later stage of that cell reads; under `all` the solver also measures the capacitance and sizes the clock buffer itself, held to ngspice's set-up within 2% or 0.01 fF and 2% or 1 ps with the same fins and window |
| `ledger --cell CELL [--engine solver]` | one row per state transition over every input pin, the D-to-Q delays (and SI-to-Q with SE high) and the bench times, in `build/ledger/tt/R/CELL.ENGINE.csv`, `CELL.ENGINE.dq.csv` and `CELL.ENGINE.seconds.csv`; the solver runs the very deck text that ngspice runs |
| `compare` | every figure of every entry of both engines against the specification's limits, with histograms, misses and the times of the benches that ngspice ran against the solver's on the same transitions, in `reports/compare_R_tt.md`; a cell that misses is left out of the published ledger and must stand in `signoff/pending` |
| `converge --cell CELL` | the output-moving ledger rows again with every tolerance one decade tighter (half the step, reltol 1e-5, abstol 10 pA), each figure held to a fifth of its limit, in `build/ledger/tt/R/CELL.converge.csv` |
| `patterns --cell CELL` | the study's eight test patterns, or the clock gate's seven of its own classes, run whole in ngspice against the sum of their ledger rows, in `build/ledger/tt/R/CELL.patterns.csv`; under `all` each is also held to the sum of the solver's published ledger, in `CELL.patterns.solver.csv`, and a miss fails |
| `timing --cell CELL [--engine solver]` | delay, slew, internal power, hidden power, pin capacitance and leakage tables on the index of the cell's own kit tables, in `build/timing/tt/R/CELL.ENGINE.txt` |
| `constraint --cell CELL [--engine solver]` | setup and hold tables of D, and of SI and SE on the scan flip-flop, in `build/timing/tt/R/CELL.ENGINE.constraint.txt` and `CELL.ENGINE.constraint.PIN.txt`; a pin that misses must stand in `signoff/pending` as `constraint:CELL/PIN` |
| `timing-sample` | every arc of every cell at eight points of its index on both engines, every hidden-power group at three slews on ngspice, and every written setup and hold table at seven points on both engines, against the Liberty limits, in `reports/timing_sample_R_tt.md`; a miss fails |
| `liberty [--engine solver]` | `build/liberty/tt/charge_ledger_R_tt.lib` from the stored timing and constraints of the engine |
| `report` | `reports/ledger_R_tt.md` from the solver ledgers that `compare` publishes and from the patterns, convergence proof, constraints and power tables, with the power median against the kit, naming its command and commit |
| `all [--corner C]... [--flavour F]... [--reference full]` | every stage above on every library built so far (R at TT), or on those named (L and SL at TT also run when named, section 4), with the ngspice figures served from the committed reference (section 4); `--reference full` runs every ngspice deck instead and writes the reference of each library to `tests/cases/reference/FLAVOUR_CORNER/`, which happens only when every cell of the library ran; both write `reports/reference_R_tt.md` and print the solver's core-seconds of each library, and `reports/flavours_tt.md` sets the flavours that the run wrote side by side: for each cell the mean e_total and event-to-output delay of its output-moving study columns and the mean leakage of its states |
| `sta-power` | OpenSTA's power of one DFFHQNx1 at D activities of 0.1 and 0.5 against a hand calculation from the Liberty and against a 20-cycle ngspice run of the ledger bench, in `reports/sta_power_R_tt.md`; a miss fails |
| `hand` | ideal 1 fF capacitor bench, output energy against C V^2 / 2, the load's share of the written internal power, repeated window doubling on ngspice |
| `probe [FILE]` | the rows of `tests/cases/probes.txt` on ngspice against the written Liberty, each a written figure run against the rule it was written by; a row marked `pass` fails when it misses, and a row marked `miss` is a listed miss, printed, which fails only once it passes |
| `case FILE` | ledger entry 000>100 of DFFHQNx1 against the hand-written deck in `tests/cases/` |
| `delay-case FILE` | written CLK-to-QN of DFFHQNx1 at an 80 ps clock slew and loads up to 2.88 fF against a hand-written deck on a netlist converted by `tests/cases/convert_netlist.sh` |

The supply and temperature of a library are read from the header of the kit's SEQ NLDM library of its flavour and corner (`nom_voltage`, `nom_temperature`) and must equal the corner of the locked sign-off file of the flavour (`signoff/charge_ledger.limits.toml` for R, `charge_ledger_l` and `charge_ledger_sl` for L and SL), or the stage stops with an error naming both files and both values. A library that is not built yet stops every stage with an error that names its rows in `signoff/pending`: `NAME:liberty:CORNER/present` for a corner of a flavour that has one written, and the four run rows of its configuration for a flavour with none. The sweep of a library covers the models of its flavour's cells, drivers and clock buffer. Its tables go to the corner's folder, one file per model and gate length, so the sweeps of two flavours write no common file.

`all` runs the cells of a library side by side on the rayon pool, and within each cell the ngspice reference (ledger, convergence proof, patterns) beside the solver's published tables (ledger, timing, constraints), so that a long run of one cell never leaves a core idle. `devices` runs beside the set-up, and `solver-proof` beside the cells.

Every ngspice run is placed in `build/runs/JOB/WORKER/`. JOB names the cell or the stage, the corner and the flavour (`DFFHQNx1_ASAP7_75t_R-tt-R`), with `-solver` added for solver runs, and WORKER is `workerN` for rayon thread N and `threadN` for any thread outside the pool, numbered in the order in which such threads first run a deck. Each worker folder contains its own `.spiceinit`. The jobs of the stages are listed below.

| Subcommand | Job |
|---|---|
| `setup`, `ledger`, `converge`, `patterns`, `timing`, `constraint` | `CELL-tt-R` |
| `sweep`, `devices`, `device-sample`, `solver-proof`, `hand`, `probe`, `case`, `delay-case`, `sta-power` | the subcommand's name, as in `sweep-tt-R` |

A missing set-up file is an error that names the `setup` command to run, and a set-up file that cannot be read, or that holds another cell, corner or flavour, is an error naming the file. Jobs of two cells share no file that either writes, apart from the kit netlist in `build/kit/`, which every job converts when it opens and puts in place by a rename, so that a netlist being read by ngspice is never truncated. The jobs of two cells can therefore run at the same time on one build folder. `tests/two_jobs.sh` checks this by running `sweep` once and then `setup` and one ledger row of DFFHQNx1 (001>100) and of DHLx1 (010>111) as two jobs at once on a fresh build folder. Each row must equal the row of the same job run alone, and each job's run folders must contain the decks and logs of its own cell only. Two flavours of one corner share no written file either. The unit test `two_flavours_of_one_corner_keep_their_own_set_up` (`tests/flavours.rs`) opens R and L at TT at once on one build folder, measures each flavour's INVx1 input capacitance on ngspice, writes both set-up files and builds a ledger deck from each. Each capacitance must be that of its own INVx1 (0.6147 fF for R, 0.6386 fF for L, within 0.2%), and each deck, set-up file and run folder must name its own flavour's cells, devices and netlist only.

## 4. Method

Each ledger bench drives D through the kit's INVx1 and INVx2 of the library's flavour from a 20 ps (10 to 90%) ramp, and CLK through two inverters built from the flavour's kit devices (nmos_rvt and pmos_rvt for R, nmos_lvt and pmos_lvt for L, nmos_slvt and pmos_slvt for SL). The first inverter has 2 NMOS and 2 PMOS fins, and `setup` chooses the second's fins so that rise and fall slew at the pin agree within 5%. Every part has its own ideal supply, so the data driver, clock buffer and cell charges are measured apart, and an unloaded copy of each driver runs on the same stimulus so that the drivers' own charge is taken off e_input and e_clock. The load is four input capacitances of the flavour's INVx1, measured by charge over swing in every set-up job. Supplies ramp from 0 V, edges write the wanted state, and the event edge follows at 1000 ps. The energy window opens 20 ps before the event and has one length per cell, the least multiple of 100 ps whose doubling moves no energy by 0.01 fJ once the final state's leakage is taken off. The deck's own `.meas` total is compared with the sum made in Rust on every row.

Cells with side pins are characterised over every input pin. A state is then the level of every input pin and the stored bit, and its code gives CLK, the data pin, IQ and the side pins in the cell's order (SE, SI). The study's columns are listed first. The side pins take their levels after the writing clock edge, and a side pin that the transition toggles is driven through a copy of the data driver on the data driver's supplies, so its draw is booked in e_input. SDFHx1 has 32 states and 128 transitions, and its D-to-Q delay is searched on D with SE low and on SI with SE high. ICGx1 has 12 states and 36 transitions over CLK, ENA and SE. Its output GCLK follows CLK while the latch holds a 1, so it has no D-to-Q delay. The study's activity classes hold the output still under a clock-only pattern, which an enabled gate does not, so the clock gate is run on classes of its own with SE held low: clock only with the gate enabled (GCLK toggles) and disabled (GCLK low), ENA toggling with CLK held low and with CLK held high, and ENA with CLK so that GCLK pulses come and go.

Leakage comes from one DC point per stable state. Every cell node is nodeset from the last point of a transient that wrote the state, and ngspice's restarts from 0 V are turned off, so a solve that drops the state fails instead of landing in the other one. The writing transient stops at 1000.37 ps for R and L and at 3000.37 ps for SL. The stack nodes of SLVT cells between two off devices are still far from their DC level at 1000 ps (0.288 V against 0.026 V on DFFHQNx1 state 000), and a Newton solve from there does not converge. SL nodes that end the write between 10% and 90% of VDD also get no nodeset, so that ngspice solves them first with every other node held. With them set, SDFHx1 state 10000 diverged even from the 3000 ps point. The state file must end at the stop time, because ngspice leaves rows behind from a transient that it gave up. The leakage decks include a DC copy of the converted netlist in which every resistor below 1 mohm is raised to 1 mohm. ngspice solves for absolute node voltages, and at a 1e-5 ohm piece one rounding step is a KCL error as large as the leakage through a floating stack net, which read SDFHx1's leakage 5% low. The VDD pin's current must agree with the sum of VSS and the inputs within 2%. `decks/leakage.sp` gives the reasons for its tolerances.

The ngspice decks open abstol to 100 pA, because at the 1 pA default the OSDI model's rounding noise keeps Newton iterating, and use reltol 1e-4. The ledger bench steps at 0.25 ps, because its VDD current peak is about 3 ps wide and a 1 ps step reads it 2% low. The D-to-Q searches and the window sweep of `setup`, which read no peak, step at 1 ps. The window sweep runs every transition of a cell at twelve lengths on the solver, whose ledger figures `compare` holds to ngspice entry by entry, and `hand` repeats the doubling on ngspice for the transitions with the longest stack-node tails.

The Liberty tables are written from the solver, which runs the same timing and constraint decks as ngspice. `timing-sample` holds them to ngspice in `reports/timing_sample_R_tt.md`, and a miss fails the run. Every arc of every cell is run on both engines at eight points of the cell's index (the four corners and the middle of the grid, and three points between grid points), with each delay and slew held to 2% or 1 ps and each written energy to 2% or 0.01 fJ. Every hidden-power group is run on ngspice at the smallest, middle and largest slew of its index and held to its written value within 2% or 0.01 fJ. Every written setup and hold table is searched on both engines at its four corners, its middle entry and two fixed points between grid points in both axes (6.30 ps on the pin with 254.0 ps on the clock, and 100.8 ps with 15.87 ps), each figure the largest over the pin's conditions. A written entry, and the solver's direct search between grid points, must lie within 2% or 1 ps of ngspice's search, and the table's bilinear interpolation between grid points within 5% or 2 ps of it. The ngspice searches start from the solver's answer with a 1 ps spread, so most close in three or four runs. Liberty delay and slew tables use straight input ramps on the index of the cell's own kit tables, as `signoff` simulates them. The same runs give the internal power of the output. Each pin's rise_capacitance and fall_capacitance is the largest charge over swing of that edge over every state of the other pins and the stored bit, those where the edge moves the output included, because Liberty holds one capacitance per pin and edge: the ledger's writing edges set the state on ideal sources, the pin moves by a 20 ps (10 to 90%) ramp with the ledger's load on the output, and its source's charge is read from 50 ps before the edge to 450 ps after it. Every event has its own energy window, which opens 10 ps before the ramp leaves its rail and closes 10 ps before the next ramp of the bench, at least one cell window after the later of the ramp's end and the output's 90% point. rise_power is the energy from the cell's VDD pin less C V^2 of the load, fall_power the energy from the VDD pin, each less leakage times window. Hidden power comes from one run per transition and slew for every transition that leaves the output still, each under a `when` condition on the other pins and the output. Its from-state is written by set-up edges as in the ledger, because stack nodes that float while a latch is opaque keep the charge of any edge before, and a chain of hidden steps in one bench read the clock gate's enable groups about 8% low. Setup and hold use the ledger's load, and each entry is the passing end of a secant search on the data-to-clock offset, closed to 0.1 ps within 8 runs. Where the figure steps from pass to fail (the clock gate's blocked pulse), no run carries a slope and the search bisects, so such an entry may take the runs that found its bracket plus ceil(log2(W / 0.1 ps)) bisection runs from the bracket width W. The index starts at 5, 40 and 320 ps on both axes. Each pass adds the point of the kit's index (5, 10, 20, 40, 80, 160 and 320 ps) nearest the middle of every interval and solves the new entries, which are held to the coarser table's interpolation. While any of them lies more than 3% or 1 ps from it, the tables are split again. That bound is the 5% or 2 ps allowed between grid points against ngspice, less the 2% or 1 ps allowed between the engines. The finest index solved is written, with the kit's whole index in the template and each table's own index in the table. Inside a bracket the search steps by inverse quadratic interpolation through its three latest runs when they straddle the limit, and by the secant otherwise. A flip-flop fails a run when CLK-to-QN grows by more than 10% over a run with the data long settled, a latch's setup when D-to-Q grows by more than 10% over its transparent D-to-Q, and a latch's hold when Q leaves its held level by more than 10% of VDD. A latch's constraint bench opens the latch at 150 ps with the data at its old level, closes it at 250 ps and opens it again at 350 ps, and its event ramps start at 500 ps, because a node that floats while the latch is open keeps the charge of the last closed phase, and a latch never closed before its tested edge would start that edge from its power-up charge. On the scan flip-flop each pin is searched with the other inputs held where the pin reaches the master, in two conditions (D with SE low and SI low or high, SI with SE high and D low or high, SE with D and SI held apart both ways), and each entry is the larger limit. A search that runs out of runs bounds its limit from above by its lowest passing run, and the entry is settled only where another condition's limit lies at or above that bound. A table with an entry that no condition settles is left out of the store and the Liberty, the file names it on a `left_out` line, and the pin must stand in `signoff/pending` as `constraint:CELL/PIN`. The clock gate's ENA and SE are referred to the rising CLK, where its latch closes: an enabling edge must pass a GCLK pulse whose CLK-to-GCLK delay grows by at most 10%, a disabling edge must leave GCLK within 10% of VDD of ground, and a change after the edge must leave an enabled pulse whole, with no dip beyond 10% of VDD once the settled run's pulse has reached 99% of VDD and a CLK-to-GCLK delay at most 10% above the settled run's, or leave a blocked pulse within 10% of VDD of ground. Header values (units, thresholds, derate, operating conditions) are read from the kit's SEQ NLDM library of the flavour and corner at run time, and cell areas from the kit's LEF.

The kit's NLDM books every power event twice, under VDD and under VSS, each with half of V times that rail's charge. The report therefore compares this rail-averaged booking, V (q_vdd + q_vss) / 2 less leakage times window and C V^2 / 2 of the load, with the sum of the kit's two groups, and gives the median with its measured reason. That median is not the written groups' agreement with the kit, because the written groups book V q_vdd less leakage times window and, where the cell charges the load, C V^2. The report therefore also reads the written groups against the same kit sums over the same entries and gives their median beside it, for all cells and per cell. The 40% limit holds the rail-averaged booking; the written groups' medians are reported and not held to it.

OpenSTA's power of the written Liberty is checked on a one-flop design, the flavour's DFFHQNx1 with D from an input port and QN on an output port loaded with the ledger's load, at a 500 ps clock. `sta-power` runs two cases, with D toggling in 0.1 and in 0.5 of the cycles of a fixed-seed draw of 20 cycles, each D edge three quarters into its cycle, where the clock is low. Each case is run whole in ngspice on the ledger bench at a 1 ps step, which gives the slews at the cell's pins and the energy per cycle, the energy drawn from the cell's VDD pin less C V^2 for each rise of QN. `sta/power.tcl` is given the design's netlist, which the stage writes to `build/sta/FLAVOUR_CORNER/one_flop.v`, those slews, the load, D's activity and its duty, and runs `report_power`. Its internal and leakage power must agree within 1% with a hand calculation from the Liberty, which reads every group at the design's slew and load and weights each edge by half its pin's transition density and the probability of its condition, with each pin taken apart from the others as OpenSTA takes them. Its internal plus leakage power times the period must agree with the ngspice energy per cycle within 10%. The report also sums the Liberty over the exact trace of each case, which splits the difference into the tool's statistics and the Liberty against ngspice.

Device tables are the base of the solver. `sweep` takes every model and gate length from the cells' netlists through the nom parser, so a changed gate length gets its own table, and sweeps Vgs from -1 to 1 V by 10 mV and Vds from -1 to 1 V by 10 mV, and by 1 mV between -50 and 50 mV, in device polarity with the bulk on the source. Each table holds the model's drain and gate terminal currents and its charges qg, qd, qs and qb for a one-fin and a two-fin copy, because qb has a part per device that does not scale with the fin count. Lookup is bicubic with slopes from the table and gives the partial derivatives that Newton needs. A table is written under a temporary name and renamed when complete, and a missing, truncated or garbled table is an error naming its file. `devices` holds the tables to 1% or 1 pA per fin for currents and 1% or 1e-21 C per fin for charges.

The solver (`src/solver/`) reads the very deck text that ngspice runs: its circuit cards with the nom parser, the kit netlist from the kit's own file, the device tables in place of the model card, and its `.meas` cards, which it evaluates on its own accepted points, so both engines hand the same measures to the same Rust code. It assembles a modified nodal analysis with node charges as state variables, integrated by the trapezoidal rule with a backward-Euler step after every source corner. The step follows a truncation estimate on the charges, held to 1e-3 of each node's charge plus 1e-18 C, and is capped at 25 ps where no figure is read. Where figures are read it is capped at 1 ps and also keeps each source current's chord within 1e-3 plus 50 nA, so that the VDD current peak is sampled as finely as ngspice's 0.25 ps step samples it. Newton uses reltol 1e-4, vntol 1 uV and abstol 1 pA, widened at a node by the rounding floor of its resistor currents, because the kit's 1e-5 ohm pieces turn one rounding step of a voltage into 1e-11 A. The sparse LU keeps one fill-reducing order for the whole run and pivots on the diagonal, with a voltage source's branch paired with its node, and falls back to faer's pivoting LU when a pivot is small. GIDL is taken off the swept drain current and booked between drain or source and the bulk at the device's own bulk bias. A step that has not converged in 50 iterations is halved, at most 10 times, and then the run fails with the time, the worst node and its residual. A trig, targ or when window ends its 1 ps cap at the first accepted point after every crossing that its card reads, because a crossing is interpolated on the points around it and the points before are those of a window to the end. The runs of one search differ only after the edge that they move, so each run goes on from the last breakpoint up to which the previous run on its thread had the same circuit, options, sources, breakpoints and windows, and its trace is then the one it would have had from zero, bit for bit. Ledger benches and the solver proof's speed bench always start from zero, because their times are set against ngspice's. `all` prints the solver's work by kind of deck (runs, core-seconds, steps and Newton iterations), and `reports/reference_R_tt.md` gives it as a table.

The ngspice side of every check is a committed reference. `all --reference full` runs every ngspice deck of a library and writes one small table per kind under `tests/cases/reference/R_tt/`, as listed below.

| Table | Decks |
|---|---|
| `setup` | INVx1 input capacitance, clock buffer candidates and the window doubling of every transition |
| `ledger` | every ledger entry |
| `dq` | every point of every D-to-Q search |
| `leakage` | the transient that writes each state and its DC point |
| `converge` | the convergence proof of every row whose output moves |
| `patterns` | every activity-class pattern |
| `timing`, `hidden`, `constraint` | the ngspice side of `timing-sample`, every point of its searches included |
| `proof` | the solver proof's DFFHQNx1 ledger bench |

Each table's header holds the commit and command of the run, the host's ngspice time for a DFFHQNx1 ledger bench, ngspice's version line and the SHA-256 of the OSDI model and of the `.spiceinit` text, in which the model is named by its file alone. Each row is one deck: its name, the SHA-256 of its text with every include named by its file alone and with blank and `.nodeset` lines left out, the SHA-256 of the files it includes, and the measures that ngspice printed. A search's points are decks of their own, so a searched figure is held by every point that ngspice ran. The constraint searches of `timing-sample` start from the solver's answer, so each keeps the start of the reference run as a `seed` line, and CI builds the same points whatever the solver finds.

Every other `all` first holds this machine's ngspice version, OSDI model and `.spiceinit` to each header, and a change fails naming the table. It then builds every deck of the run as before. A deck whose digest differs from its row, or that has no row, fails naming the row and the command that renews the reference, `charge-ledger all --reference full --corner tt --flavour R`. A matching row's measures take the place of the run, so `compare`, the convergence proof, the patterns and `timing-sample` hold the solver to the reference at the same limits on every landing. The solver repeats the set-up and must give the same fins and window, with the capacitance within 2% or 0.01 fF and the clock slews within 2% or 1 ps.

The decks listed in `tests/cases/reference/sample.txt` run on ngspice again, and every measure must equal its row within one hundredth of the limit of the figure it feeds. For each library the sample holds one output-moving ledger column of each cell, a clock-only, a data-only and a side-pin column, one state's leakage, one pattern, one point of each Liberty figure kind and the solver proof's ledger bench. One DFFHQNx1 bench of the sample then runs twice more at once, each on a thread and run folder of its own. `reports/reference_R_tt.md` names the reference and gives the sample's moves, the difference of the two runs and the solver's set-up against ngspice's. A change that moves any deck, the set-up or the simulator must renew the reference of every library it moves in the same change.

A committed copy of the Liberty is kept in `liberty/`, and short reports in `reports/`. What is not built or not met yet is listed in `signoff/pending`.

## 5. Source layout

The source is laid out by stage, so that each stage is read in one place. The table below lists the folders.

| Path | Contents |
|---|---|
| `src/main.rs` | the command line, which opens a session and calls one stage function |
| `src/session.rs` | corner, flavour, paths, set-up files and the leakage and solver caches of one library, and the list of libraries built |
| `src/stages/` | one file per stage, each a function from a session to its files |
| `src/engine.rs` | the runner that takes a deck text to ngspice or to the solver and returns its measures, the one file that knows both |
| `src/reference.rs` | the committed ngspice reference: its tables, digests, the serving of rows and the sample run again |
| `src/ngspice.rs`, `src/solver/` | the two engines, which do not import each other |
| `src/` (rest) | kit, netlist, device tables and sweep, bench and deck templates, states, and the measurement code that the stages share |
| `decks/` | SPICE deck templates |
| `sta/` | Tcl for OpenSTA, the Yosys script and the counter RTL |
| `signoff/` | one configuration per flavour, the locked limits files and `pending` |
| `liberty/`, `reports/` | the committed Liberty sample and short reports |
| `tests/cases/`, `tests/fixtures/`, `tests/faults/` | own inputs (the ngspice reference of each library and its sample in `tests/cases/reference/`), files from elsewhere, fault patches |

No two files of `src/` import each other, directly or through other files. `tests/imports.rs` builds the import graph of every file from its `use` lines and inline crate paths, test modules included, and fails on any cycle with the chain of lines that closes it.

Sign-off runs one configuration per flavour: `signoff/charge_ledger.toml` (R), `charge_ledger_l.toml` and `charge_ledger_sl.toml`. Each includes its locked limits file, which holds the cells and the three corners, and adds the `lib` of each corner once it is written. The locked files are copied in from the shared lock with `rsync -rl --exclude pending`. A configuration with no lib at any corner stands in `signoff/pending` on its logic, liberty, arcs and reference run rows and ends SIGNOFF OPEN, and `scripts/pending_gates.sh` lets an arcs or reference row stand only there.

