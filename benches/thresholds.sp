* bazmdac sub-ADC thresholds in the stage, staircase across both thresholds
.param thigh=25n tlow=25n tramp=1n powered=1 treset=100n
.csparam tstop=2302n
.include benches/stage_parts.spi
.include benches/dither_logic.spi

* STAIRCASE INPUT
* After four idle conversions, 6 mV steps from 90 to 210 mV of differential input, each step
* followed by its negative, so every threshold is crossed with the previous decision on the other
* side. Each value is applied 1 ns after CLK falls and held through its sampling edge.
Vstair stair 0 pwl(0 0 201n 0 201.1n 0.09 251n 0.09 251.1n -0.09 301n -0.09
+ 301.1n 0.096 351n 0.096 351.1n -0.096 401n -0.096 401.1n 0.102 451n 0.102
+ 451.1n -0.102 501n -0.102 501.1n 0.108 551n 0.108 551.1n -0.108 601n -0.108
+ 601.1n 0.114 651n 0.114 651.1n -0.114 701n -0.114 701.1n 0.12 751n 0.12
+ 751.1n -0.12 801n -0.12 801.1n 0.126 851n 0.126 851.1n -0.126 901n -0.126
+ 901.1n 0.132 951n 0.132 951.1n -0.132 1001n -0.132 1001.1n 0.138 1051n 0.138
+ 1051.1n -0.138 1101n -0.138 1101.1n 0.144 1151n 0.144 1151.1n -0.144 1201n -0.144
+ 1201.1n 0.15 1251n 0.15 1251.1n -0.15 1301n -0.15 1301.1n 0.156 1351n 0.156
+ 1351.1n -0.156 1401n -0.156 1401.1n 0.162 1451n 0.162 1451.1n -0.162 1501n -0.162
+ 1501.1n 0.168 1551n 0.168 1551.1n -0.168 1601n -0.168 1601.1n 0.174 1651n 0.174
+ 1651.1n -0.174 1701n -0.174 1701.1n 0.18 1751n 0.18 1751.1n -0.18 1801n -0.18
+ 1801.1n 0.186 1851n 0.186 1851.1n -0.186 1901n -0.186 1901.1n 0.192 1951n 0.192
+ 1951.1n -0.192 2001n -0.192 2001.1n 0.198 2051n 0.198 2051.1n -0.198 2101n -0.198
+ 2101.1n 0.204 2151n 0.204 2151.1n -0.204 2201n -0.204 2201.1n 0.21 2251n 0.21
+ 2251.1n -0.21)
Vincm incm 0 0.6
Einp inp_source incm stair 0 0.5
Einn inn_source incm stair 0 -0.5
Rinp inp_source vinp 25
Rinn inn_source vinn 25

.include cells/subadc.spice
.include cells/stage.spice
.option method=gear reltol=1e-3
.save v(clk) v(vinp) v(vinn) v(dp) v(dm) v(xstage.phic) v(xstage.phi2)
+ v(xstage.xsubadc.upper_below) v(xstage.xsubadc.lower_above)

.control
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt v(clk) v(vinp) v(vinn) v(dp) v(dm) v(xstage.phic) v(xstage.phi2)
+ v(xstage.xsubadc.upper_below) v(xstage.xsubadc.lower_above)
.endc
.end
