* charge-ledger input capacitance: {title}
* ----------------------------------------------------------------------------
* input_cap.sp : charge over swing of one input, output free
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%.
.options reltol=1e-4 abstol=1e-10 temp={temp}
.param vdd={vdd}

VDD   vdd 0 PWL(0 0 100p {vdd})
VIN   in  0 PWL({input_pwl})
{dut}

.tran 1p {stop} 0 1p uic

.meas tran q_rise integ i(VIN) from={rise_from}p to={rise_to}p
.meas tran q_fall integ i(VIN) from={fall_from}p to={fall_to}p
.end
