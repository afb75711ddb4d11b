* charge-ledger device sweep: {title}
* ----------------------------------------------------------------------------
* sweep.sp : one ngspice session for every device model and gate length
* ----------------------------------------------------------------------------
* Each model and gate length has a one-fin and a two-fin copy on one drain
* and one gate source, bulk on source, so a dc sweep of one geometry leaves
* the others at rest. For every geometry the control block runs one nested dc
* per pair of axis segments (Vds inner, Vgs outer) and writes, with wrdata,
* the node voltages and for each copy the model's drain and gate terminal
* currents (ideff, igtot) and its operating-point charges qg, qd, qs and qb.
* The PMOS sweep runs over the mirrored segments, so that its table holds the
* same grid in device polarity.
.include {model_card}
.options {options} temp={temp}

{devices}

.control
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
