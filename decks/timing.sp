* charge-ledger timing bench: {title}
* ----------------------------------------------------------------------------
* timing.sp : ramp-driven arc of one table point
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
.options reltol=1e-4 temp={temp}
.param vdd={vdd}

VDD    vdd_cell   0  PWL(0 0 100p {vdd})
VSS    vss_cell   0  0
VCLK   clock_pin  0  PWL({clock_pwl})
VDATA  data_pin   0  PWL({data_pwl})
{side_sources}
{instance}
CLOAD  out 0 {load}

.tran 1p {stop} 0 {max_step} uic

{measures}
.end
