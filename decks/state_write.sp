* charge-ledger state writing: {title}
* ----------------------------------------------------------------------------
* state_write.sp : ramp-driven transient that leaves the cell in one state
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%.
.options reltol=1e-4 abstol=1e-10 temp={temp}

VDD    vdd_cell   0  PWL(0 0 100p {vdd})
VSS    vss_cell   0  0
VCLK   clock_pin  0  PWL({clock_pwl})
VDATA  data_pin   0  PWL({data_pwl})
{side_sources}
{instance}

.control
tran 1p {stop} 0 1p uic
set wr_vecnames
set wr_singlescale
wrdata {state_file} all
.endc
.end
