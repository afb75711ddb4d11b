* charge-ledger input capacitance: {title}
* ----------------------------------------------------------------------------
* input_cap.sp : charge over swing of one input, output free
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
.options reltol=1e-4 temp={temp}
.param vdd={vdd}

VDD   vdd 0 PWL(0 0 100p {vdd})
VIN   in  0 PWL({input_pwl})
{dut}

.tran 1p {stop} 0 1p uic

.meas tran q_rise integ i(VIN) from={rise_from}p to={rise_to}p
.meas tran q_fall integ i(VIN) from={fall_from}p to={fall_to}p
.end
