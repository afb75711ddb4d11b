* charge-ledger solver proof: {title}
* ----------------------------------------------------------------------------
* inverter.sp : kit INVx1 stages from an ideal source into a capacitor
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA as on every bench of the project, because the
* OSDI model's rounding noise keeps Newton iterating at the 1 pA default.
.options reltol={reltol} abstol={abstol} temp={temp}
.param vdd={vdd}

VDD    vdd  0  {vdd}
{inputs}
{stages}
{loads}

{analysis}

{measures}
.end
