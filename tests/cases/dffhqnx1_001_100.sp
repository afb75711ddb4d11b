* hand-written ledger bench: DFFHQNx1_ASAP7_75t_R 001>100 (clock rises, D low, stored 1)
* ----------------------------------------------------------------------------
* dffhqnx1_001_100.sp : reference deck for the ledger entry 001>100
* ----------------------------------------------------------------------------
* Written without the state-code generator. Stored bit 1 is written by a
* clock pulse at 300 ps with D high, D falls at 700 ps, and the event is the
* clock rise at 1000 ps, which moves QN from 0 to 1. The charge-ledger case
* command fills the measured set-up values.
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%.
.options reltol=1e-4 abstol=1e-10 temp={temp}
.param vdd={vdd}

.subckt clock_inverter a y vdd vss
NMN y a vss vss nmos_rvt L=2e-08 nfin={clock_nfin}
NMP y a vdd vdd pmos_rvt L=2e-08 nfin={clock_pfin}
.ends

.subckt clock_predriver a y vdd vss
NMN y a vss vss nmos_rvt L=2e-08 nfin=2
NMP y a vdd vdd pmos_rvt L=2e-08 nfin=2
.ends

VCELL  vdd_cell   0  PWL(0 0 100p {vdd})
VSSC   vss_cell   0  0
VDATA  vdd_data   0  PWL(0 0 100p {vdd})
VDPRE  vdd_dpre   0  PWL(0 0 100p {vdd})
VCLKB  vdd_clock  0  PWL(0 0 100p {vdd})
VCPRE  vdd_cpre   0  PWL(0 0 100p {vdd})

* D high from 150 ps to 700 ps through the driver
VDIN   data_in    0  PWL(0 0 137.5p 0 162.5p {vdd} 687.5p {vdd} 712.5p 0)
XDPRE  0 vdd_dpre data_in data_mid INVx1_ASAP7_75t_R
XDRV   0 vdd_data data_mid data_pin INVx2_ASAP7_75t_R

* clock: write pulse, then the event edge at 1000 ps (20 ps, 10 to 90%)
VCIN   clock_in   0  PWL(0 0 287.5p 0 312.5p {vdd} 487.5p {vdd} 512.5p 0 987.5p 0 1012.5p {vdd})
XCPRE  clock_in clock_mid vdd_cpre 0 clock_predriver
XCBUF  clock_mid clock_pin vdd_clock 0 clock_inverter

* unloaded copies of both drivers on the same stimulus, whose supply charge
* is taken off the drivers'
VDATA0 vdd_data0  0  PWL(0 0 100p {vdd})
VDPRE0 vdd_dpre0  0  PWL(0 0 100p {vdd})
XDPRE0 0 vdd_dpre0 data_in data_mid0 INVx1_ASAP7_75t_R
XDRV0  0 vdd_data0 data_mid0 data_pin0 INVx2_ASAP7_75t_R
VCLKB0 vdd_clock0 0  PWL(0 0 100p {vdd})
VCPRE0 vdd_cpre0  0  PWL(0 0 100p {vdd})
XCPRE0 clock_in clock_mid0 vdd_cpre0 0 clock_predriver
XCBUF0 clock_mid0 clock_pin0 vdd_clock0 0 clock_inverter

XDUT   vss_cell vdd_cell clock_pin data_pin out DFFHQNx1_ASAP7_75t_R
VSENSE out out_load 0
CLOAD  out_load 0 {load}

.tran 0.25p {stop} 0 0.25p uic

.meas tran q_cell integ i(VCELL) from=980p to={window_end}
.meas tran q_vss integ i(VSSC) from=980p to={window_end}
.meas tran q_data integ i(VDATA) from=980p to={window_end}
.meas tran q_data0 integ i(VDATA0) from=980p to={window_end}
.meas tran q_clock integ i(VCLKB) from=980p to={window_end}
.meas tran q_clock0 integ i(VCLKB0) from=980p to={window_end}
.meas tran e_load integ par('v(out)*i(VSENSE)') from=980p to={window_end}
.meas tran i_cell_min min i(VCELL) from=980p to={window_end}
.meas tran t_event trig v(clock_pin) val='vdd/2' rise=1 td=980p targ v(out) val='vdd/2' rise=1 td=980p
.end
