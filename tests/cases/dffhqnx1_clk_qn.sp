* hand-written timing bench: DFFHQNx1_ASAP7_75t_R CLK to QN, CLK slew 80 ps, loads 0.72, 1.44, 2.88 fF
* ----------------------------------------------------------------------------
* dffhqnx1_clk_qn.sp : reference deck for the written CLK-to-QN delays
* ----------------------------------------------------------------------------
* Written without the timing generator. The kit netlist is the one converted
* by convert_netlist.sh, never the one converted by charge-ledger. Three
* instances share the ideal sources, one for each load of the delay index
* at or under 2.88 fF. Run alone, each instance gives the same delays within
* 0.0001 ps. The charge-ledger delay-case command fills the fields.
*
* Stimulus (50% points, then PWL corners)
*   CLK 80 ps 10-90%, so 100 ps from rail to rail, corners 50 ps either side
*     rise  550 ps   500 .. 600   D high, QN goes low
*     fall  950 ps   900 .. 1000
*     rise 1750 ps  1700 .. 1800  D low, QN rises (cell_rise)
*     fall 2550 ps  2500 .. 2600
*     rise 3350 ps  3300 .. 3400  D high, QN falls (cell_fall)
*   D 20 ps 10-90%, so 25 ps from rail to rail, corners 12.5 ps either side
*     rise  150 ps  137.5 .. 162.5
*     fall 1350 ps 1337.5 .. 1362.5
*     rise 2950 ps 2937.5 .. 2962.5
* Each measure starts where its clock ramp starts (1650 and 3250 ps), and
* the stop time of 4150.37 ps sits off the 1/8 ps corner grid to avoid the
* ngspice 45 timestep failure at the last point.
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%.
.options reltol=1e-4 abstol=1e-10 temp={temp}
.param vdd={vdd}

VDD    vdd_cell   0  PWL(0 0 100p {vdd})
VSS    vss_cell   0  0
VCLK   clock_pin  0  PWL(0 0 500p 0 600p {vdd} 900p {vdd} 1000p 0 1700p 0 1800p {vdd} 2500p {vdd} 2600p 0 3300p 0 3400p {vdd})
VDATA  data_pin   0  PWL(0 0 137.5p 0 162.5p {vdd} 1337.5p {vdd} 1362.5p 0 2937.5p 0 2962.5p {vdd})

XDUT0P72  vss_cell vdd_cell clock_pin data_pin out_0p72 DFFHQNx1_ASAP7_75t_R
XDUT1P44  vss_cell vdd_cell clock_pin data_pin out_1p44 DFFHQNx1_ASAP7_75t_R
XDUT2P88  vss_cell vdd_cell clock_pin data_pin out_2p88 DFFHQNx1_ASAP7_75t_R
CLOAD0P72 out_0p72 0 0.72f
CLOAD1P44 out_1p44 0 1.44f
CLOAD2P88 out_2p88 0 2.88f

* maximum step: slew / 40, held between 1 and 4 ps
.tran 1p 4150.37p 0 2p uic

.meas tran cell_rise_0p72 trig v(clock_pin) val='vdd/2' rise=1 td=1650p targ v(out_0p72) val='vdd/2' rise=1 td=1650p
.meas tran cell_rise_1p44 trig v(clock_pin) val='vdd/2' rise=1 td=1650p targ v(out_1p44) val='vdd/2' rise=1 td=1650p
.meas tran cell_rise_2p88 trig v(clock_pin) val='vdd/2' rise=1 td=1650p targ v(out_2p88) val='vdd/2' rise=1 td=1650p
.meas tran cell_fall_0p72 trig v(clock_pin) val='vdd/2' rise=1 td=3250p targ v(out_0p72) val='vdd/2' fall=1 td=3250p
.meas tran cell_fall_1p44 trig v(clock_pin) val='vdd/2' rise=1 td=3250p targ v(out_1p44) val='vdd/2' fall=1 td=3250p
.meas tran cell_fall_2p88 trig v(clock_pin) val='vdd/2' rise=1 td=3250p targ v(out_2p88) val='vdd/2' fall=1 td=3250p
.end
