* hand-written timing bench: DFFHQNx1_ASAP7_75t_R CLK to QN, CLK slew 80 ps, loads 0.72, 1.44, 2.88 fF
* ----------------------------------------------------------------------------
* dffhqnx1_clk_qn.sp : reference deck for the written CLK-to-QN delays
* ----------------------------------------------------------------------------
* Written without the timing generator. The kit netlist is the one converted
* by convert_netlist.sh, never the one converted by charge-ledger. Each load
* of the delay index at or under 2.88 fF has a bench of its own (sources,
* instance and load), because the generated bench spaces its edges by a gap
* of 2 x 100 ps + 600 ps + 12 ps per fF of load. The charge-ledger
* delay-case command fills the fields.
*
* Stimulus, 50% points in ps (CLK 80 ps 10-90%, so corners 50 ps either
* side; D 20 ps 10-90%, so corners 12.5 ps either side)
*
*   load fF   gap      CLK rise  fall     rise     fall     rise     D rise  fall     rise
*   0.72      808.64   554.32    958.64   1767.28  2575.92  3384.56  150     1362.96  2980.24
*   1.44      817.28   558.64    967.28   1784.56  2601.84  3419.12  150     1375.92  3010.48
*   2.88      834.56   567.28    984.56   1819.12  2653.68  3488.24  150     1401.84  3070.96
*
* The third CLK rise captures D low (QN rises, cell_rise) and the fifth
* captures D high (QN falls, cell_fall). Each measure starts where its clock
* ramp starts, 100 ps before the 50% point. The stop time sits off the 1/8 ps
* corner grid to avoid the ngspice 45 timestep failure at the last point.
.include {model_card}
.include {kit_netlist}
* abstol is opened to 100 pA because the OSDI model's rounding noise keeps
* Newton iterating at the 1 pA default; charges move by under 0.02%.
.options reltol=1e-4 abstol=1e-10 temp={temp}
.param vdd={vdd}

VDD    vdd_cell   0  PWL(0 0 100p {vdd})
VSS    vss_cell   0  0

* 0.72 fF
VCLK0P72   clock_0p72  0  PWL(0 0 504.32p 0 604.32p {vdd} 908.64p {vdd} 1008.64p 0 1717.28p 0 1817.28p {vdd} 2525.92p {vdd} 2625.92p 0 3334.56p 0 3434.56p {vdd})
VDATA0P72  data_0p72   0  PWL(0 0 137.5p 0 162.5p {vdd} 1350.46p {vdd} 1375.46p 0 2967.74p 0 2992.74p {vdd})
XDUT0P72   vss_cell vdd_cell clock_0p72 data_0p72 out_0p72 DFFHQNx1_ASAP7_75t_R
CLOAD0P72  out_0p72 0 0.72f

* 1.44 fF
VCLK1P44   clock_1p44  0  PWL(0 0 508.64p 0 608.64p {vdd} 917.28p {vdd} 1017.28p 0 1734.56p 0 1834.56p {vdd} 2551.84p {vdd} 2651.84p 0 3369.12p 0 3469.12p {vdd})
VDATA1P44  data_1p44   0  PWL(0 0 137.5p 0 162.5p {vdd} 1363.42p {vdd} 1388.42p 0 2997.98p 0 3022.98p {vdd})
XDUT1P44   vss_cell vdd_cell clock_1p44 data_1p44 out_1p44 DFFHQNx1_ASAP7_75t_R
CLOAD1P44  out_1p44 0 1.44f

* 2.88 fF
VCLK2P88   clock_2p88  0  PWL(0 0 517.28p 0 617.28p {vdd} 934.56p {vdd} 1034.56p 0 1769.12p 0 1869.12p {vdd} 2603.68p {vdd} 2703.68p 0 3438.24p 0 3538.24p {vdd})
VDATA2P88  data_2p88   0  PWL(0 0 137.5p 0 162.5p {vdd} 1389.34p {vdd} 1414.34p 0 3058.46p 0 3083.46p {vdd})
XDUT2P88   vss_cell vdd_cell clock_2p88 data_2p88 out_2p88 DFFHQNx1_ASAP7_75t_R
CLOAD2P88  out_2p88 0 2.88f

* maximum step: slew / 40, held between 1 and 4 ps
.tran 1p 4323.17p 0 2p uic

.meas tran cell_rise_0p72 trig v(clock_0p72) val='vdd/2' rise=1 td=1667.28p targ v(out_0p72) val='vdd/2' rise=1 td=1667.28p
.meas tran cell_rise_1p44 trig v(clock_1p44) val='vdd/2' rise=1 td=1684.56p targ v(out_1p44) val='vdd/2' rise=1 td=1684.56p
.meas tran cell_rise_2p88 trig v(clock_2p88) val='vdd/2' rise=1 td=1719.12p targ v(out_2p88) val='vdd/2' rise=1 td=1719.12p
.meas tran cell_fall_0p72 trig v(clock_0p72) val='vdd/2' rise=1 td=3284.56p targ v(out_0p72) val='vdd/2' fall=1 td=3284.56p
.meas tran cell_fall_1p44 trig v(clock_1p44) val='vdd/2' rise=1 td=3319.12p targ v(out_1p44) val='vdd/2' fall=1 td=3319.12p
.meas tran cell_fall_2p88 trig v(clock_2p88) val='vdd/2' rise=1 td=3388.24p targ v(out_2p88) val='vdd/2' fall=1 td=3388.24p
.end
