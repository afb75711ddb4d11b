* charge-ledger direct operating points: {title}
* ----------------------------------------------------------------------------
* device_op.sp : one device copy per bias point, all solved by one op
* ----------------------------------------------------------------------------
* Each copy has its own drain and gate sources and its bulk on its source, as
* in the sweep, so the copies do not interact and one op gives every point.
* The printed currents are the model's terminal currents ideff and igtot.
.include {model_card}
.options {options} temp={temp}

{devices}

.control
set numdgt=10
op
{prints}
.endc
.end
