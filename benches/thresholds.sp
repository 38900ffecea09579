* bazmdac sub-ADC thresholds in the stage, bisection of both thresholds
.param thigh=25n tlow=25n tramp=1n powered=1 treset=60n
.csparam tstop=1102n
.include benches/stage_parts.spi

* BENCH LOGIC
* The dither LFSR and the threshold search run in one Icarus instance, because ngspice holds only
* one. Clock and reset cross with one threshold each, as in the dither logic of the stage benches,
* and so do the decisions. The bits are inverted at the bridge and again by real inverters.
Vreset rst_source 0 pwl(0 0 {treset} 0 {treset + 100p} {vdd})
Arx [clk rst_source dp dm] [clk_digital rst_digital dp_digital dm_digital] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
Alogic [clk_digital rst_digital dp_digital dm_digital]
+ [~bits_p1 ~bits_p2 ~bits_p3 ~bits_s code13 code12 code11 code10 code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0] thresholds_logic
.model thresholds_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/thresholds"]
Atx [bits_p1 bits_p2 bits_p3 bits_s] [p1b p2b p3b sb] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
XNP1 p1 p1b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPP1 p1 p1b vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNP2 p2 p2b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPP2 p2 p2b vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNP3 p3 p3b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPP3 p3 p3b vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNS s sb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPS s sb vlogic vlogic sg13_lv_pmos w=1u l=0.13u

* SEARCH INPUT
* The search bisects each threshold in turn, upper and lower conversions alternating, so every
* comparator meets its threshold after a decision on the other side. It registers dp and dm on
* the CLK fall that ends a conversion and sets the next input 1 ns later (d_cosim's output delay),
* which holds through its sampling edge. The input is the 14-bit code times 62.5 uV.
Acx [code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] search_out
.model search_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
Bstair stair 0 v = 62.5u * (v(level0) + 2 * v(level1) + 4 * v(level2) + 8 * v(level3) + 16 * v(level4)
+ + 32 * v(level5) + 64 * v(level6) + 128 * v(level7) + 256 * v(level8) + 512 * v(level9)
+ + 1024 * v(level10) + 2048 * v(level11) + 4096 * v(level12) - 8192 * v(level13))
Vincm incm 0 0.6
Einp inp_source incm stair 0 0.5
Einn inn_source incm stair 0 -0.5
Rinp inp_source vinp 25
Rinn inn_source vinn 25

.include cells/subadc.spice
.include cells/stage.spice
.option method=gear reltol=1e-3 klu
.save v(clk) v(stair) v(vinp) v(vinn) v(dp) v(dm) v(xstage.phic) v(xstage.phi2)
+ v(xstage.xsubadc.upper_below) v(xstage.xsubadc.lower_above)

.control
* The d_cosim link makes ngspice lower trtol from 7 to 1. At 2 the thresholds moved by at most one
* bracket step and the decision margin by 3 ps (tt_1v20_27c and ss_1v08_m40c) in a third less time;
* at 7 the margin at ss_1v08_m40c moved by 27 ps.
set xtrtol=2
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt v(clk) v(stair) v(vinp) v(vinn) v(dp) v(dm) v(xstage.phic) v(xstage.phi2)
+ v(xstage.xsubadc.upper_below) v(xstage.xsubadc.lower_above)
.endc
.end
