* hand-written hidden-power bench: ICGx1_ASAP7_75t_R ENA when CLK & !SE & GCLK, 5 ps ramps
* ----------------------------------------------------------------------------
* hidden_icgx1_ena.sp : second simulation of one hidden-power group
* ----------------------------------------------------------------------------
* ENA rises at 150 ps with CLK low and SE low, and CLK rises at 300 ps, so GCLK is 1. ENA falls at 1000 ps and rises again at 1226.25 ps.
* X_dut takes the edges and X_ref holds the written state on its own
* supplies. FQD and FQS copy each supply current into a 1 fF integrator,
* so v(qd) reads the VDD charge in fC with the simulator's own integration.
* Windows open 10 ps before a ramp and close 200 ps after it plus 10 ps.
.include {model_card}
.include {kit_netlist}
.options reltol=1e-4 abstol=1e-10 temp={temp}
VDD vdd 0 PWL(0 0 100p {vdd})
VSS vss 0 0
VCLK CLK 0 PWL(0.0000p 0.0 287.5000p 0.0 312.5000p {vdd})
VSE SE 0 0
VENA ENA 0 PWL(0.0000p 0.0 137.5000p 0.0 162.5000p {vdd} 996.8750p {vdd} 1003.1250p 0.0 1223.1250p 0.0 1229.3750p {vdd})
X_dut vss vdd ENA SE CLK out ICGx1_ASAP7_75t_R
CL out 0 {load}
FQD 0 qd VDD 1
CQD qd 0 1e-15
RQD qd 0 1e18
FQS 0 qs VSS 1
CQS qs 0 1e-15
RQS qs 0 1e18
VDD_ref vdd_ref 0 PWL(0 0 100p {vdd})
VSS_ref vss_ref 0 0
VCLK_ref CLK_ref 0 PWL(0.0000p 0.0 287.5000p 0.0 312.5000p {vdd})
VSE_ref SE_ref 0 0
VENA_ref ENA_ref 0 PWL(0.0000p 0.0 137.5000p 0.0 162.5000p {vdd})
X_ref vss_ref vdd_ref ENA_ref SE_ref CLK_ref out_ref ICGx1_ASAP7_75t_R
CL_ref out_ref 0 {load}
FQD_ref 0 qd_ref VDD_ref 1
CQD_ref qd_ref 0 1e-15
RQD_ref qd_ref 0 1e18
FQS_ref 0 qs_ref VSS_ref 1
CQS_ref qs_ref 0 1e-15
RQS_ref qs_ref 0 1e18
.tran 1p 1441.375p 0 0.1p uic
.meas tran q_VDD_a_200 integ i(VDD) from=986.8750p to=1213.1250p
.meas tran q_VSS_a_200 integ i(VSS) from=986.8750p to=1213.1250p
.meas tran q_VDD_ref_a_200 integ i(VDD_ref) from=986.8750p to=1213.1250p
.meas tran q_VSS_ref_a_200 integ i(VSS_ref) from=986.8750p to=1213.1250p
.meas tran v_a_200 find v(out) at=1213.1250p
.meas tran qd_a_200 find v(qd) at=1213.1250p
.meas tran qs_a_200 find v(qs) at=1213.1250p
.meas tran qd_ref_a_200 find v(qd_ref) at=1213.1250p
.meas tran qs_ref_a_200 find v(qs_ref) at=1213.1250p
.meas tran qd_a_0 find v(qd) at=986.8750p
.meas tran qs_a_0 find v(qs) at=986.8750p
.meas tran qd_ref_a_0 find v(qd_ref) at=986.8750p
.meas tran qs_ref_a_0 find v(qs_ref) at=986.8750p
.meas tran q_VDD_b_200 integ i(VDD) from=1213.1250p to=1439.3750p
.meas tran q_VSS_b_200 integ i(VSS) from=1213.1250p to=1439.3750p
.meas tran q_VDD_ref_b_200 integ i(VDD_ref) from=1213.1250p to=1439.3750p
.meas tran q_VSS_ref_b_200 integ i(VSS_ref) from=1213.1250p to=1439.3750p
.meas tran v_b_200 find v(out) at=1439.3750p
.meas tran qd_b_200 find v(qd) at=1439.3750p
.meas tran qs_b_200 find v(qs) at=1439.3750p
.meas tran qd_ref_b_200 find v(qd_ref) at=1439.3750p
.meas tran qs_ref_b_200 find v(qs_ref) at=1439.3750p
.meas tran qd_b_0 find v(qd) at=1213.1250p
.meas tran qs_b_0 find v(qs) at=1213.1250p
.meas tran qd_ref_b_0 find v(qd_ref) at=1213.1250p
.meas tran qs_ref_b_0 find v(qs_ref) at=1213.1250p
.end
