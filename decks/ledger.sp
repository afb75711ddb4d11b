* charge-ledger ledger bench: {title}
* ----------------------------------------------------------------------------
* ledger.sp : one state transition with driver, clock buffer and load
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%. The
* convergence proof fills tighter values.
.options reltol={reltol} abstol={abstol} temp={temp}
.param vdd={vdd}

* clock buffer inverter, fins set by setup
.subckt clock_inverter a y vdd vss
NMN y a vss vss {nmos} L=2e-08 nfin={clock_nfin}
NMP y a vdd vdd {pmos} L=2e-08 nfin={clock_pfin}
.ends

.subckt clock_predriver a y vdd vss
NMN y a vss vss {nmos} L=2e-08 nfin=2
NMP y a vdd vdd {pmos} L=2e-08 nfin=2
.ends

* supplies, ramped from 0 V
VCELL  vdd_cell   0  PWL(0 0 100p {vdd})
VSSC   vss_cell   0  0
VDATA  vdd_data   0  PWL(0 0 100p {vdd})
VDPRE  vdd_dpre   0  PWL(0 0 100p {vdd})
VCLKB  vdd_clock  0  PWL(0 0 100p {vdd})
VCPRE  vdd_cpre   0  PWL(0 0 100p {vdd})

* data driver
VDIN   data_in    0  PWL({data_pwl})
XDPRE  0 vdd_dpre data_in data_mid {invx1}
XDRV   0 vdd_data data_mid data_pin {invx2}

* clock buffer
VCIN   clock_in   0  PWL({clock_pwl})
XCPRE  clock_in clock_mid vdd_cpre 0 clock_predriver
XCBUF  clock_mid clock_pin vdd_clock 0 clock_inverter

* Unloaded copies of the data driver and the clock buffer on the same
* stimulus. What the drivers spend on themselves (their own capacitance, and
* the charge the last stage's gate returns to its supply on a falling edge) is
* taken off e_input and e_clock, so those hold only what the cell's pins draw.
VDATA0 vdd_data0  0  PWL(0 0 100p {vdd})
VDPRE0 vdd_dpre0  0  PWL(0 0 100p {vdd})
XDPRE0 0 vdd_dpre0 data_in data_mid0 {invx1}
XDRV0  0 vdd_data0 data_mid0 data_pin0 {invx2}
VCLKB0 vdd_clock0 0  PWL(0 0 100p {vdd})
VCPRE0 vdd_cpre0  0  PWL(0 0 100p {vdd})
XCPRE0 clock_in clock_mid0 vdd_cpre0 0 clock_predriver
XCBUF0 clock_mid0 clock_pin0 vdd_clock0 0 clock_inverter

* side inputs
{side_sources}

* cell and load
{instance}
VSENSE out out_load 0
CLOAD  out_load 0 {load}

.tran {max_step} {stop} 0 {max_step} uic

{measures}
.end
