* charge-ledger leakage: {title}
* ----------------------------------------------------------------------------
* leakage.sp : DC leakage of one stable state
* ----------------------------------------------------------------------------
.include {model_card}
.include {kit_netlist}

* The default vntol and abstol lie below the noise that the OSDI stamps leave
* on stack nodes and on any branch not at 0 V, so they are never met there.
* Both are opened to that floor (1 mV, 100 pA). The netlist included is the
* DC copy, whose sub-milliohm pieces are raised to 1 mohm so that rounding of
* the node voltages leaves no KCL error as large as the leakage.
.options temp={temp} klu vntol=1e-3 abstol=1e-10

* supplies
VDD    vdd_cell   0        {vdd}
VSS    vss_cell   0        0

* held inputs, returned through VPINS
VPINS  pin_ref    0        0
{pin_sources}

* cell
{instance}

* nodesets from the writing transient
{nodesets}

* A one-point sweep of VSS is the operating point with the nodesets and,
* unlike .op, can carry .meas. max reads that point, because find needs a
* second point to interpolate.
.dc VSS 0 0 1

* The leakage is read on branches whose node sits at 0 V, and the VDD pin's
* own current must agree with it; a gap is the KCL error of the solution.
.meas dc v_out     max v(out)
.meas dc i_vss     max i(VSS)
.meas dc i_pins    max i(VPINS)
.meas dc i_vdd     param='i_vss+i_pins'
.meas dc i_vdd_pin max i(VDD)

* Gmin stepping, source stepping and the transient operating point all start
* again from 0 V and can settle in the other stored state. All three are
* turned off, so a Newton solve that fails ends the run with an error.
.control
optran 1 0 0 0 1u 0
.endc
.end
