* bazmdac whole stage with the calibration logic in d_cosim, 24 conversions of a -1 dBFS sine at 1.9 MHz
.param conversions=24 warmup=8
.param fin=1.9e6 amplitude=0.44563
.param thigh=25n tlow=25n tramp=1n powered=1 treset=100n
.csparam tstop={25n + (warmup + conversions + 1) * 50n}
.include benches/stage_parts.spi
.include benches/calibration_logic.spi

* INPUT SINE
Vinp inp_source 0 sin(0.6 {amplitude / 2} {fin})
Rinp inp_source vinp 25
Vinn inn_source 0 sin(0.6 {-amplitude / 2} {fin})
Rinn inn_source vinn 25

.include cells/subadc.spice
.include cells/stage.spice
.option method=gear reltol=2e-3 klu
.save v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) v(nextp) v(nextn) v(sump) v(sumn) v(code)

.control
tran 2n $&tstop
set wr_singlescale
set wr_vecnames
let held = v(nextp) - v(sump) - v(nextn) + v(sumn)
wrdata stage.txt v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) held v(code)
.endc
.end
