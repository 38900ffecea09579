* bazmdac settling, full-scale steps of both polarities with full dither, 25 ns and 200 ns amplification
.param thigh=25n tlow=25n
.param swing=0.25
.csparam first_short={25n + 10 * 50n} first_long={25n + 4 * 225n}
.include benches/stage_parts.spi
.include cells/stage.spice

* INPUT STEPS
* Conversions alternate between plus and minus full scale, changing 1 ns after CLK falls like the logic.
.param edge={25n + thigh + 1n} period={thigh + tlow}
Vinp inp_source 0 pulse({0.6 + swing} {0.6 - swing} {edge} 100p 100p {period - 100p} {2 * period})
Rinp inp_source vinp 25
Vinn inn_source 0 pulse({0.6 - swing} {0.6 + swing} {edge} 100p 100p {period - 100p} {2 * period})
Rinn inn_source vinn 25

* DITHER AND DAC CHOICE
* Every dither bit follows the input sign, the largest residue; s stays at 1.
Vbits bits_source 0 pulse(0 {vdd} {edge} 100p 100p {period - 100p} {2 * period})
XNB1 p1 bits_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB1 p1 bits_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNB2 p2 bits_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB2 p2 bits_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNB3 p3 bits_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB3 p3 bits_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNBS s 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPBS s 0 vlogic vlogic sg13_lv_pmos w=1u l=0.13u

.option method=gear reltol=1e-4
.save v(outp) v(outn) v(nextp) v(nextn) v(vinp) v(vdd) v(xstage.ginp) v(xstage.cxbp) v(xstage.gcm) v(vcm)
+ v(xstage.xboostp.top) v(xstage.xboostp.bot) v(xstage.xboostp.ctl) v(xstage.xboostp.mid)

.control
* SHORT PHASE
tran 1n 0.65u
let t = first_short
let before = t - 0.5n
let heldp = t + 25n + 3n
let heldn = t + 75n + 3n
meas tran short_pos find v(nextp)-v(nextn) at=$&heldp
meas tran short_neg find v(nextp)-v(nextn) at=$&heldn
meas tran reset_pos find v(outp)-v(outn) at=$&before
let before = t + 50n - 0.5n
meas tran reset_neg find v(outp)-v(outn) at=$&before
meas tran gate_source max v(xstage.ginp)-v(vinp) from=100n
meas tran gate_drain max v(xstage.ginp)-v(xstage.cxbp) from=100n
meas tran gate_supply max v(xstage.ginp)-v(vdd) from=100n
meas tran cascode max v(xstage.ginp)-v(xstage.xboostp.mid) from=100n
meas tran lift max v(xstage.xboostp.top)-v(xstage.xboostp.ctl) from=100n
meas tran boost max v(xstage.xboostp.top)-v(xstage.xboostp.bot) from=100n
meas tran common_gate max v(xstage.gcm)-v(vcm) from=100n
meas tran common_drain max v(xstage.gcm)-v(xstage.cxbp) from=100n
compose stresses values $&gate_source $&gate_drain $&gate_supply $&cascode $&lift $&boost $&common_gate $&common_drain
let stress = vecmax(stresses)
echo "settling-values short $&short_pos $&short_neg $&reset_pos $&reset_neg"
echo "bootstrap_stress_v = $&stress"

* LONG PHASE
alterparam thigh=200n
reset
tran 1n 1.4u
let t = first_long
let heldp = t + 200n + 3n
let heldn = t + 200n + 225n + 3n
meas tran long_pos find v(nextp)-v(nextn) at=$&heldp
meas tran long_neg find v(nextp)-v(nextn) at=$&heldn
echo "settling-values long $&long_pos $&long_neg"
.endc
.end
