* bazmdac phi2 network at its own operating point: open-loop gain against output swing, capacitance on M, noise
.include benches/phi2_network.spi
.include benches/operating_point.spi

* OPTIONS
* The script writes model_network.spi with with_noise.
.include model_network.spi
.csparam with_noise={with_noise} supply={vdd}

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

* GAIN AGAINST SWING
* The servo trims M's differential until the outputs sit at each target swing. The loop is
* broken at the outputs for a 1 kHz AC run. Each AC run solves its own operating point, so the gain
* is taken at three swings and the held point is printed at the largest only. The gain is even in the
* swing: -0.6 and +0.6 V gave the same gain at the four corners without mismatch, and within 0.7% over
* 8 mismatch samples at tt_1v20_27c.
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
  let held_od = v(otap_ac) - v(otan_ac)
  let held_tail = i(vtail_ac)
  let held_mcm = (v(mp_ac) + v(mn_ac)) / 2
  echo "model-point $swing $&held_od $&held_mcm $&held_tail"
end
alter vinjp acmag = 0
alter vinjn acmag = 0

* AMPLIFICATION-PHASE NOISE
* Only for the calibration's parameters; the model bench runs noiseless.
if with_noise > 0
  alter vtarget_od dc = $transient_od
  save all
  noise v(held_ac) vinjp dec 10 1k 10G 1
  * the spectrum is the plot before the integrated noise, whatever their numbers
  setplot previous
  set filetype=ascii
  write model_noise.raw
end

* SAMPLING PHASE
* Capacitance on M with the clamp on, at 1 MHz, as the noise bench reads it.
alter vtarget_od dc = $transient_od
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
echo "model-summing $&summing"
.endc
.end
