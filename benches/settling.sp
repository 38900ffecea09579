* bazmdac settling, full-scale and small-residue steps of both polarities with dither, 25 ns and 200 ns amplification
.param thigh=25n tlow=25n tramp=1n powered=1
.param swing=0.25 small=0.005
.csparam first_short={25n + 8 * 50n} first_long={25n + 4 * 225n}
.include benches/stage_parts.spi
.include cells/subadc.spice
.include cells/stage.spice

* INPUT STEPS
* Four conversions repeat: plus full scale, a small negative residue, minus full scale and a small
* positive residue, so each small residue follows a full-scale one of the other sign. Full scale has
* every dither bit on its own sign. A small residue has every dither bit on its sign (0.12 V) and
* 0.01 V of input against it, which keeps q at 0 and ends near 0.1 V. The phase 2 that starts k periods
* after 25 ns amplifies step k mod 4, so the measured phases (k = 8 to 11, and 4 to 7 in the long run)
* take the steps in this order. The input changes 1 ns after CLK falls, like the logic.
.param edge={25n + thigh + 1n} period={thigh + tlow}
.param hi={0.6 + swing} lo={0.6 - swing} up={0.6 + small} down={0.6 - small}
Vinp inp_source 0 pwl(0 {down} 100p {hi} {period} {hi} {period + 100p} {up} {2 * period} {up}
+ {2 * period + 100p} {lo} {3 * period} {lo} {3 * period + 100p} {down} {4 * period} {down}) td={edge - period} r=0
Rinp inp_source vinp 25
Vinn inn_source 0 pwl(0 {up} 100p {lo} {period} {lo} {period + 100p} {down} {2 * period} {down}
+ {2 * period + 100p} {hi} {3 * period} {hi} {3 * period + 100p} {up} {4 * period} {up}) td={edge - period} r=0
Rinn inn_source vinn 25

* DITHER AND DAC CHOICE
* The bit drivers invert bits_source.
Vbits bits_source 0 pwl(0 0 100p 0 {period} 0 {period + 100p} {vdd} {2 * period} {vdd}
+ {2 * period + 100p} {vdd} {3 * period} {vdd} {3 * period + 100p} 0 {4 * period} 0) td={edge - period} r=0
.include benches/bit_drivers.spi

.option method=gear reltol=1e-3 klu
.save v(outp) v(outn) v(nextp) v(nextn) v(sump) v(sumn) v(ph2) v(vinp) v(vdd) v(xstage.ginp) v(xstage.cxbp)
+ v(xstage.gcm) v(vcm) v(xstage.xboostp.top) v(xstage.xboostp.bot) v(xstage.xboostp.ctl) v(xstage.xboostp.mid)

.control
set wr_singlescale
set wr_vecnames

* SHORT PHASE
tran 1n 0.61u
let held = v(nextp) - v(sump) - v(nextn) + v(sumn)
let output = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let gate_source_v = v(xstage.ginp) - v(vinp)
let gate_drain_v = v(xstage.ginp) - v(xstage.cxbp)
let gate_supply_v = v(xstage.ginp) - v(vdd)
let cascode_v = v(xstage.ginp) - v(xstage.xboostp.mid)
let lift_v = v(xstage.xboostp.top) - v(xstage.xboostp.ctl)
let boost_v = v(xstage.xboostp.top) - v(xstage.xboostp.bot)
let common_gate_v = v(xstage.gcm) - v(vcm)
let common_drain_v = v(xstage.gcm) - v(xstage.cxbp)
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
echo "bootstrap_stress_v = $&stress"
echo "settling-first short $&first_short"
wrdata settling_short.txt held output common v(ph2)

* LONG PHASE
alterparam thigh=200n
reset
tran 1n 1.81u
let held = v(nextp) - v(sump) - v(nextn) + v(sumn)
echo "settling-first long $&first_long"
wrdata settling_long.txt held v(ph2)
.endc
.end
