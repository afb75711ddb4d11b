* charge-ledger pin capacitance of one edge: {title}
* ----------------------------------------------------------------------------
* pin_cap_edge.sp : charge over swing of one edge of a cell input, from a
* state written by the ledger's edges on ideal sources
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%.
.options reltol=1e-4 abstol=1e-10 temp={temp}
.param vdd={vdd}

VDD    vdd_cell   0  PWL(0 0 100p {vdd})
VSS    vss_cell   0  0
VCLK   clock_pin  0  PWL({clock_pwl})
VDATA  data_pin   0  PWL({data_pwl})
{side_sources}
{instance}
CLOAD  out 0 {load}

.tran 1p {stop} 0 1p uic

.meas tran q_edge integ i({source}) from={from}p to={to}p
.end
