* bazmdac whole stage at fixed inputs for the model: DAC and dither steps, then the comparison record
.param thigh=25n tlow=25n tramp=1n powered=1
.include benches/stage_parts.spi

* INPUT AND BITS
* The script writes model_inputs.spi into the run folder: the stepped input sources behind 25 ohm,
* one source a bit (bit1_source to bits_source, inverted by the drivers below), and tstop. Every value
* changes 1 ns after CLK falls, like the logic, and holds through its sampling edge.
.include model_inputs.spi

* BIT DRIVERS
XNB1 p1 bit1_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB1 p1 bit1_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNB2 p2 bit2_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB2 p2 bit2_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNB3 p3 bit3_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB3 p3 bit3_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNBS s bits_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPBS s bits_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u

.include cells/subadc.spice
.include cells/stage.spice
.option method=gear reltol=2e-3 klu
.save v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) v(nextp) v(nextn) v(sump) v(sumn) v(vinp) v(vinn)

.control
tran 2n $&tstop

set wr_singlescale
set wr_vecnames
let held = v(nextp) - v(sump) - v(nextn) + v(sumn)
let vin = v(vinp) - v(vinn)
wrdata model_stage.txt v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) held vin
.endc
.end
