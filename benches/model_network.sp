* bazmdac phi2 network held where the stage left it: open-loop gain against output swing, capacitance on M, noise
* The stage of stage_parts.spi stays unpowered, as in the small-signal benches' held operating point.
.param thigh=25n tlow=25n tramp=1n powered=0
.include benches/stage_parts.spi
.include benches/idle_inputs.spi
.include cells/subadc.spice
.include cells/stage.spice
.include benches/phi2_network.spi

* HELD VALUES
* The script writes model_held.spi with the values the whole-stage run left at the end of its idle
* conversion's phi2 (held_mcm to held_gnextn) and late in the phase 1 before it (held_ginp,
* held_ginn), and with_noise.
.include model_held.spi
.csparam held_mcm={held_mcm} held_od={held_od} held_ocm={held_ocm} held_cmfb={held_cmfb} held_gcm={held_gcm}
.csparam held_gnextp={held_gnextp} held_gnextn={held_gnextn} held_ginp={held_ginp} held_ginn={held_ginn}
.csparam held_tail={held_tail} with_noise={with_noise}

* HELD SAMPLE
Bheld_ac held_ac 0 v = v(nextp_ac) - v(sump_ac) - v(nextn_ac) + v(sumn_ac)

* PHASE-1 GATE HOLD
* As in the noise bench: the input switches' gates are tied to their phase-1 values through
* 1 Gohm for the sampling phase, and the path is open in the amplification phase.
Lginp_ac ginp_ac release_ginp 1u
Rginp_ac release_ginp hold_ginp 1e15
Vhold_ginp hold_ginp 0 0
Lginn_ac ginn_ac release_ginn 1u
Rginn_ac release_ginn hold_ginn 1e15
Vhold_ginn hold_ginn 0 0

.control
set wr_singlescale
set wr_vecnames
alter vtarget_mcm dc = $&held_mcm
alter vtarget_ocm dc = $&held_ocm
alter vtarget_cmfb dc = $&held_cmfb
alter vhold_gcm dc = $&held_gcm
alter vhold_gnextp dc = $&held_gnextp
alter vhold_gnextn dc = $&held_gnextn
alter vservo dc = 10
alter lmp_ac = 1e15
alter lmn_ac = 1e15
alter lcmfb_ac = 1e15
alter lgcm_ac = 1e15
alter lgnextp_ac = 1e15
alter lgnextn_ac = 1e15
option rshunt=1e9
* Every operating point of the held network failed both gmin steppings at ss_1v08_m40c before source
* stepping found it. Going to source stepping at once gave the same gains in 64 s of CPU instead of 226.
option gminsteps=0

* TAIL TRIM
* Under mismatch the network's devices draw their own mismatch, not the stage's, and its tail
* differed from the stage's by up to 11% at tt_1v20_27c. Its bias current is scaled, twice, until its
* tail carries what the stage's carried at the end of phase 2; the mirror is close to linear.
alter vtarget_od dc = $&held_od
foreach trim 1 2
  op
  let scale = held_tail / i(vtail_ac)
  let ibias = @ibias_ac[dc] * scale
  alter ibias_ac dc = $&ibias
end
echo "model-bias $&@ibias_ac[dc]"

* GAIN AGAINST SWING
* The servo trims M's differential until the outputs sit at each target swing. The loop is
* broken at the outputs for a 1 kHz AC run. Each AC run solves its own operating point, which
* takes source stepping at the slow corners, so the gain is taken at three swings and the held point
* is printed at the largest only. The gain is even in the swing: -0.6 and +0.6 V gave the same
* gain at the four corners without mismatch, and within 0.7% over 8 mismatch samples at tt_1v20_27c.
alter vinjp acmag = 0.5
alter vinjn acmag = -0.5
foreach swing 0 0.3 0.6
  alter vtarget_od dc = $swing
  ac lin 1 1k 1k
  let gain = abs((v(otap_ac) - v(otan_ac)) / (v(mn_ac) - v(mp_ac)))
  echo "model-gain $swing $&gain"
end
foreach swing 0.6
  alter vtarget_od dc = $swing
  op
  let od = v(otap_ac) - v(otan_ac)
  let held_tail = i(vtail_ac)
  let held_mcm = (v(mp_ac) + v(mn_ac)) / 2
  echo "model-point $swing $&od $&held_mcm $&held_tail"
end
alter vinjp acmag = 0
alter vinjn acmag = 0

* AMPLIFICATION-PHASE NOISE
* Only for the calibration's parameters; the model bench runs noiseless.
if with_noise > 0
  alter vtarget_od dc = $&held_od
  save all
  noise v(held_ac) vinjp dec 10 1k 10G 1
  * the spectrum is the plot before the integrated noise, whatever their numbers
  setplot previous
  set filetype=ascii
  write model_noise.raw
end

* SAMPLING PHASE
* Capacitance on M with the clamp on, at 1 MHz, as the noise bench reads it.
alter vtarget_od dc = $&held_od
alter vservo dc = 0
alter vhold_ginp dc = $&held_ginp
alter vhold_ginn dc = $&held_ginn
alter lginp_ac = 1e15
alter lginn_ac = 1e15
alter rginp_ac = 1e9
alter rginn_ac = 1e9
alter rmp_ac = 1e15
alter rmn_ac = 1e15
alter vclock_ac dc = 0
alter imp_ac acmag = 0.5
alter imn_ac acmag = -0.5
ac lin 1 1Meg 1Meg
let admittance = 1 / (v(mp_ac) - v(mn_ac))
let summing = imag(admittance) / (2 * pi * 1e6)
echo "model-summing $&summing"
.endc
.end
