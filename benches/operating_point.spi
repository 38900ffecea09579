* PHI2 OPERATING POINT FROM A TRANSIENT
* The stage runs eight periods with an idle input and fixed bits. At the end of the last phi2
* the values that the small-signal network holds are read, with the tail current and input
* common mode to compare against its own operating point, and late in the phi1 before it the
* input switches' bootstrapped gates, for a bench that moves the network to phi1.
.include benches/idle_inputs.spi
.param thigh=25n tlow=25n tramp=1n powered=1

* reltol 1e-3 gave the same dc gain, phase margins and noise as 1e-4 to the printed digit at the four
* signoff corners, in half the CPU time.
.option method=gear reltol=1e-3
.save v(outp) v(outn) v(xstage.mp) v(xstage.mn) v(xstage.cmfb) v(xstage.gcm) v(gnextp) v(gnextn)
.save @n.xstage.xota.xmtail.nsg13_lv_pmos[ids] v(mp_ac) v(mn_ac) i(vtail_ac) v(otap_ac) v(otan_ac) v(cmfb_ac)
.save v(outp_ac) v(outn_ac) i(vinjp) i(vinjn) v(xstage.ginp) v(xstage.ginn)

.control
tran 1n 400n
meas tran mp find v(xstage.mp) at=399n
meas tran mn find v(xstage.mn) at=399n
meas tran outp find v(outp) at=399n
meas tran outn find v(outn) at=399n
meas tran cmfb find v(xstage.cmfb) at=399n
meas tran gcm find v(xstage.gcm) at=399n
meas tran gnextp find v(gnextp) at=399n
meas tran gnextn find v(gnextn) at=399n
meas tran tail find @n.xstage.xota.xmtail.nsg13_lv_pmos[ids] at=399n
meas tran ginp find v(xstage.ginp) at=370n
meas tran ginn find v(xstage.ginn) at=370n
set phase1_ginp = "$&ginp"
set phase1_ginn = "$&ginn"
echo "operating-point transient $&mp $&mn $&tail"
let mcm = (mp + mn) / 2
let od = outp - outn
let ocm = (outp + outn) / 2
alter vtarget_mcm dc = $&mcm
alter vtarget_od dc = $&od
alter vtarget_ocm dc = $&ocm
alter vtarget_cmfb dc = $&cmfb
alter vhold_gcm dc = $&gcm
alter vhold_gnextp dc = $&gnextp
alter vhold_gnextn dc = $&gnextn
alter vservo dc = 10
alter lmp_ac = 1e15
alter lmn_ac = 1e15
alter lcmfb_ac = 1e15
alter lgcm_ac = 1e15
alter lgnextp_ac = 1e15
alter lgnextn_ac = 1e15
* The held operating point is solved with the transient's stage unpowered and 1 Gohm instead of
* 1 Tohm from every node to ground. Powered, that stage sits at DC in phase 1 with floating plates and
* bootstrapped gates, and small changes to its cells made the point fail at one corner or another.
* The network has its own supply (phi2_network.spi); the stage shares only the references with it.
* 1 Gohm adds under 1 uV to the noise integrated from 1 kHz.
option rshunt=1e9
alter @vdd[pwl] = [ 0 0 1e-9 0 ]
op
let held_tail = i(vtail_ac)
let held_mp = v(mp_ac)
let held_mn = v(mn_ac)
echo "operating-point held $&held_mp $&held_mn $&held_tail"
.endc
