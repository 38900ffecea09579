* bazmdac noise of the phi2 and phi1 networks from .noise
.include benches/phi2_network.spi
.include benches/operating_point.spi

* HELD SAMPLE
* What the next stage keeps is the voltage across its capacitors; this source only reads it.
Bheld_ac held_ac 0 v = v(nextp_ac) - v(sump_ac) - v(nextn_ac) + v(sumn_ac)

* PHASE-1 GATE HOLD
* The input switches' bootstrapped gates float in phase 1. For the sampling phase below they are tied
* through 1 Gohm to their values late in the transient's phase 1; in the amplification phase the path is
* open (1e15 ohm). In the earlier network of the stage's cells the phase-1 operating point failed at
* ss_1v08_m40c without that path and at ff_1v32_m40c through 1 ohm.
.csparam supply={vdd}
Lginp_ac ginp_ac release_ginp 1u
Rginp_ac release_ginp hold_ginp 1e15
Vhold_ginp hold_ginp 0 0
Lginn_ac ginn_ac release_ginn 1u
Rginn_ac release_ginn hold_ginn 1e15
Vhold_ginn hold_ginn 0 0

* UNIT PROBE
* One unit capacitor as the array's schematic draws it, measured by AC at the end of the run. The
* array's own instances are renumbered in its extracted view, so none of them can be named here.
Vunit_probe unit_probe 0 dc 0 ac 0
Xunit_probe unit_probe 0 cap_cmim w=6.3u l=6.3u

.control
set wr_singlescale
set wr_vecnames

* AMPLIFICATION PHASE
* Noise of the held sample, with every noise source's own entry so that the post script can take out
* the next stage's. The .save list of the transient would leave the noise analysis without vectors,
* so everything is saved from here.
save all
noise v(held_ac) vinjp dec 10 1k 10G 1
setplot noise1
set filetype=ascii
write noise_phi2.raw

* SAMPLING PHASE
* The charge frozen on M when phi1e opens carries kT times the capacitance on M, read here at
* 1 MHz with the clamp on. Its .noise does not converge with bandwidth, because the PSP gate
* resistance of the 600 um pair adds a floor above 1 GHz that the frozen charge never sees.
* The CMFB node is held with its phase-1 charge (refresh), so the outputs sit at their phase-1 common
* mode. Held at its phase-2 value, the open common-mode loop put them at 0.13 V in the earlier network
* of the stage's cells and at 0.83 V in this one, and the capacitance read here followed the level
* (5.61 and 7.12 against 5.70 pF at tt_1v20_27c).
alter vservo dc = 0
alter vrefresh dc = 1
alter vhold_ginp dc = $phase1_ginp
alter vhold_ginn dc = $phase1_ginn
alter lginp_ac = 1e15
alter lginn_ac = 1e15
alter rginp_ac = 1e9
alter rginn_ac = 1e9
alter rmp_ac = 1e15
alter rmn_ac = 1e15
alter rgcm_ac = 1e15
alter rgnextp_ac = 1e15
alter rgnextn_ac = 1e15
alter venable1 dc = 0
alter venable2 dc = $&supply
alter venable_input dc = 0
alter imp_ac acmag = 0.5
alter imn_ac acmag = -0.5
ac lin 1 1Meg 1Meg
let admittance = 1 / (v(mp_ac) - v(mn_ac))
let summing = imag(admittance) / (2 * pi * 1e6)
echo "summing-node-capacitance $&summing"
alter imp_ac acmag = 0
alter imn_ac acmag = 0
alter vunit_probe acmag = 1
ac lin 1 1Meg 1Meg
let unit = abs(imag(i(vunit_probe))) / (2 * pi * 1e6)
echo "input-capacitor-unit $&unit"
.endc
.end
