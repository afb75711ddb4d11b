* charge-ledger clock buffer sizing: {title}
* ----------------------------------------------------------------------------
* clock_buffer.sp : slew at the cell's clock pin for one fin choice
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%.
.options reltol=1e-4 abstol=1e-10 temp={temp}
.param vdd={vdd}

.subckt clock_inverter a y vdd vss
NMN y a vss vss {nmos} L=2e-08 nfin={clock_nfin}
NMP y a vdd vdd {pmos} L=2e-08 nfin={clock_pfin}
.ends

.subckt clock_predriver a y vdd vss
NMN y a vss vss {nmos} L=2e-08 nfin=2
NMP y a vdd vdd {pmos} L=2e-08 nfin=2
.ends

VDD    vdd_cell  0  PWL(0 0 100p {vdd})
VCLKB  vdd_clock 0  PWL(0 0 100p {vdd})
VCIN   clock_in  0  PWL({clock_pwl})
VDATA  data_pin  0  0
XCPRE  clock_in clock_mid vdd_clock 0 clock_predriver
XCBUF  clock_mid clock_pin vdd_clock 0 clock_inverter
{side_sources}
{instance}
CLOAD  out 0 {load}

.tran 1p {stop} 0 1p uic

.meas tran slew_rise trig v(clock_pin) val={low} rise=1 td=200p targ v(clock_pin) val={high} rise=1 td=200p
.meas tran slew_fall trig v(clock_pin) val={high} fall=1 td=200p targ v(clock_pin) val={low} fall=1 td=200p
.end
