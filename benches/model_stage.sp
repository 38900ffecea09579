* bazmdac whole stage at fixed inputs for the model: DAC and dither steps, then the comparison record
.param thigh=25n tlow=25n tramp=1n powered=1
.include benches/stage_parts.spi

* INPUT AND BITS
* The script writes model_inputs.spi into the run folder: the stepped input sources behind 25 ohm,
* one source a bit (bit1_source to bits_source, inverted by the drivers below), and tstop, theld
* and tgate. Every value changes 1 ns after CLK falls, like the logic, and holds through its
* sampling edge.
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
.option method=gear reltol=2e-3
.save v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) v(nextp) v(nextn) v(sump) v(sumn) v(vinp) v(vinn)
.save v(outp) v(outn) v(xstage.mp) v(xstage.mn) v(xstage.cmfb) v(xstage.gcm) v(gnextp) v(gnextn)
.save @n.xstage.xota.xmtail.nsg13_lv_pmos[ids] v(xstage.ginp) v(xstage.ginn)

.control
tran 2n $&tstop

* HELD POINT FOR THE PHI2 NETWORK
* The last conversion is idle with the network's own bits, so its phi2 end is the small-signal
* benches' operating point.
meas tran mp find v(xstage.mp) at=$&theld
meas tran mn find v(xstage.mn) at=$&theld
meas tran outp find v(outp) at=$&theld
meas tran outn find v(outn) at=$&theld
meas tran cmfb find v(xstage.cmfb) at=$&theld
meas tran gcm find v(xstage.gcm) at=$&theld
meas tran gnextp find v(gnextp) at=$&theld
meas tran gnextn find v(gnextn) at=$&theld
meas tran tail find @n.xstage.xota.xmtail.nsg13_lv_pmos[ids] at=$&theld
meas tran ginp find v(xstage.ginp) at=$&tgate
meas tran ginn find v(xstage.ginn) at=$&tgate
echo "model-held $&mp $&mn $&outp $&outn $&cmfb $&gcm $&gnextp $&gnextn $&tail $&ginp $&ginn"

set wr_singlescale
set wr_vecnames
let held = v(nextp) - v(sump) - v(nextn) + v(sumn)
let vin = v(vinp) - v(vinn)
wrdata model_stage.txt v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) held vin
.endc
.end
