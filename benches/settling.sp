* bazmdac settling, full-scale steps of both polarities with full dither, 25 ns and 200 ns amplification
.param thigh=25n tlow=25n tramp=1n powered=1
.param swing=0.25
.csparam first_short={25n + 10 * 50n} first_long={25n + 4 * 225n}
.include benches/stage_parts.spi
.include cells/subadc.spice
.include cells/stage.spice

* INPUT STEPS
* Conversions alternate between plus and minus full scale, changing 1 ns after CLK falls like the logic.
.param edge={25n + thigh + 1n} period={thigh + tlow}
Vinp inp_source 0 pulse({0.6 + swing} {0.6 - swing} {edge} 100p 100p {period - 100p} {2 * period})
Rinp inp_source vinp 25
Vinn inn_source 0 pulse({0.6 - swing} {0.6 + swing} {edge} 100p 100p {period - 100p} {2 * period})
Rinn inn_source vinn 25

* DITHER AND DAC CHOICE
* Every dither bit follows the input sign, the largest residue.
Vbits bits_source 0 pulse(0 {vdd} {edge} 100p 100p {period - 100p} {2 * period})
.include benches/bit_drivers.spi

.option method=gear reltol=1e-3
.save v(outp) v(outn) v(nextp) v(nextn) v(vinp) v(vdd) v(xstage.ginp) v(xstage.cxbp) v(xstage.gcm) v(vcm)
+ v(xstage.xboostp.top) v(xstage.xboostp.bot) v(xstage.xboostp.ctl) v(xstage.xboostp.mid)

.control
* SHORT PHASE
tran 1n 0.65u
let held = v(nextp) - v(nextn)
let output = v(outp) - v(outn)
let gate_source_v = v(xstage.ginp) - v(vinp)
let gate_drain_v = v(xstage.ginp) - v(xstage.cxbp)
let gate_supply_v = v(xstage.ginp) - v(vdd)
let cascode_v = v(xstage.ginp) - v(xstage.xboostp.mid)
let lift_v = v(xstage.xboostp.top) - v(xstage.xboostp.ctl)
let boost_v = v(xstage.xboostp.top) - v(xstage.xboostp.bot)
let common_gate_v = v(xstage.gcm) - v(vcm)
let common_drain_v = v(xstage.gcm) - v(xstage.cxbp)
let t = first_short
let before = t - 0.5n
let heldp = t + 25n + 3n
let heldn = t + 75n + 3n
meas tran short_pos find held at=$&heldp
meas tran short_neg find held at=$&heldn
meas tran reset_pos find output at=$&before
let before = t + 50n - 0.5n
meas tran reset_neg find output at=$&before
meas tran gate_source max gate_source_v from=100n
meas tran gate_drain max gate_drain_v from=100n
meas tran gate_supply max gate_supply_v from=100n
meas tran cascode max cascode_v from=100n
meas tran lift max lift_v from=100n
meas tran boost max boost_v from=100n
meas tran common_gate max common_gate_v from=100n
meas tran common_drain max common_drain_v from=100n
let stresses = unitvec(8)
let stresses[0] = gate_source
let stresses[1] = gate_drain
let stresses[2] = gate_supply
let stresses[3] = cascode
let stresses[4] = lift
let stresses[5] = boost
let stresses[6] = common_gate
let stresses[7] = common_drain
let stress = vecmax(stresses)
echo "settling-values short $&short_pos $&short_neg $&reset_pos $&reset_neg"
echo "bootstrap_stress_v = $&stress"

* LONG PHASE
alterparam thigh=200n
reset
tran 1n 1.4u
let held = v(nextp) - v(nextn)
let t = first_long
let heldp = t + 200n + 3n
let heldn = t + 200n + 225n + 3n
meas tran long_pos find held at=$&heldp
meas tran long_neg find held at=$&heldn
echo "settling-values long $&long_pos $&long_neg"
.endc
.end
