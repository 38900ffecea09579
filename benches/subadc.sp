subadc threshold search
.include cells/subadc.spice

.option method=gear reltol=1e-3 noinit klu
.param treset=40n
.csparam tstop=1081n

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_source 0 0.9
RREFP refp_source vrefp 50
CREFP vrefp 0 100p
VREFN refn_source 0 0.3
RREFN refn_source vrefn 50
CREFN vrefn 0 100p

* CLOCKS
* CLK rises at 4.5 ns and every 50 ns after. Conversion n samples on the rise at 4.5 + 50 n ns and
* holds its decisions until phase 1 starts again after the fall 25 ns later.
VCLK clock_source 0 pulse(0 {vdd} 4.5n 100p 100p 24.9n 50n)
RCLK clock_source clk 50
.nodeset v(xclock.p1_on)={vdd} v(xclock.clk_late)=0 v(xclock.p2_onb)={vdd}
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phih phic vdd 0 clockgen
CL1 phi1 0 300f
CL1B phi1b 0 200f
CL1E phi1e 0 150f
CL1EB phi1eb 0 100f
CL2 phi2 0 400f
CL2B phi2b 0 300f
CL2E phi2e 0 100f

* SEARCH LOGIC
* Clock, reset and decisions cross into the logic with one threshold each, so that Icarus sees one
* edge a crossing.
Vreset reset_source 0 pwl(0 0 {treset} 0 {treset + 100p} {vdd})
Arx [clk reset_source dp dm] [clk_digital reset_digital dp_digital dm_digital] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
Asearch [clk_digital reset_digital dp_digital dm_digital]
+ [code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/subadc"]

* INPUT
* Two conversions at zero input, then the upper and lower thresholds in turn. The logic registers
* dp and dm on the CLK fall that ends a conversion and sets the next input 1 ns later, which holds
* through the next sampling edge. The differential input is the 14-bit code times 62.5 uV.
Acode [code13 code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0] code_out
.model code_out dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
Bcode code 0 v = 62.5u * (v(level0) + 2 * v(level1) + 4 * v(level2) + 8 * v(level3) + 16 * v(level4)
+ + 32 * v(level5) + 64 * v(level6) + 128 * v(level7) + 256 * v(level8) + 512 * v(level9)
+ + 1024 * v(level10) + 2048 * v(level11) + 4096 * v(level12) - 8192 * v(level13))
VINCM incm 0 0.6
EINP inp_source incm code 0 0.5
EINN inn_source incm code 0 -0.5
RINP inp_source vinp 100
RINN inn_source vinn 100

* INPUT SWITCHES
* The bootstraps carry the array's input switches and Cx besides the comparator switches.
Xboostp vinp ginp phi1 phi1b vdd 0 bootstrap
Xboostn vinn ginn phi1 phi1b vdd 0 bootstrap
XSINP vinp ginp cxbp 0 sg13_lv_nmos w=20u l=0.13u
XSINN vinn ginn cxbn 0 sg13_lv_nmos w=20u l=0.13u
XCXP cxbp 0 cap_cmim w=31u l=31u
XCXN cxbn 0 cap_cmim w=31u l=31u

* DEVICE UNDER TEST
XDUT vinp vinn ginp ginn vrefp vrefn phi1b phi1eb phih phic dp dm vdd 0 subadc
CDP dp 0 10f
CDM dm 0 10f

.save v(clk) v(code) v(dp) v(dm)

.control
* The d_cosim instance makes ngspice lower trtol from 7 to 1, which nearly doubles the time
* points for the same thresholds, so xtrtol puts it back.
set xtrtol=7
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
wrdata subadc.txt v(clk) v(code) v(dp) v(dm)
.endc

.end
