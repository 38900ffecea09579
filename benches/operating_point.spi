* PHI2 OPERATING POINT FROM THE NETWORK'S OWN TRANSIENT
* The network runs from phase 1 into phase 2 with an idle input and fixed bits. At the end of phase 2
* the values that it holds are read, with the tail current and input common mode to compare against its
* held operating point, and late in phase 1 the input switches' bootstrapped gates, for a bench that
* moves the network to phase 1.
.csparam tread={tswitch + 23.5n} tgate={tsample - 1n} tstop={tswitch + 23.7n}
.option method=gear reltol=1e-3
.save v(mp_ac) v(mn_ac) v(otap_ac) v(otan_ac) v(outp_ac) v(outn_ac) v(cmfb_ac) v(gcm_ac) v(gnextp_ac) v(gnextn_ac)
.save i(vtail_ac) i(vinjp) i(vinjn) v(ginp_ac) v(ginn_ac)

.control
tran 1n $&tstop
meas tran mp find v(mp_ac) at=$&tread
meas tran mn find v(mn_ac) at=$&tread
meas tran outp find v(otap_ac) at=$&tread
meas tran outn find v(otan_ac) at=$&tread
meas tran cmfb find v(cmfb_ac) at=$&tread
meas tran gcm find v(gcm_ac) at=$&tread
meas tran gnextp find v(gnextp_ac) at=$&tread
meas tran gnextn find v(gnextn_ac) at=$&tread
meas tran tail find i(vtail_ac) at=$&tread
meas tran ginp find v(ginp_ac) at=$&tgate
meas tran ginn find v(ginn_ac) at=$&tgate
set phase1_ginp = "$&ginp"
set phase1_ginn = "$&ginn"
echo "operating-point transient $&mp $&mn $&tail"
echo "operating-point values $&outp $&outn $&cmfb $&gcm $&gnextp $&gnextn $&ginp $&ginn"

* HELD POINT
let mcm = (mp + mn) / 2
let od = outp - outn
let ocm = (outp + outn) / 2
set transient_od = "$&od"
alter vtarget_mcm dc = $&mcm
alter vtarget_od dc = $&od
alter vtarget_ocm dc = $&ocm
alter vtarget_cmfb dc = $&cmfb
alter vhold_gcm dc = $&gcm
alter vhold_gnextp dc = $&gnextp
alter vhold_gnextn dc = $&gnextn
alter vrefresh dc = 0
alter vservo dc = 10
alter lmp_ac = 1e15
alter lmn_ac = 1e15
alter lcmfb_ac = 1e15
alter lgcm_ac = 1e15
alter lgnextp_ac = 1e15
alter lgnextn_ac = 1e15
alter rmp_ac = 1
alter rmn_ac = 1
alter rgcm_ac = 1
alter rgnextp_ac = 1
alter rgnextn_ac = 1
op
let held_tail = i(vtail_ac)
let held_mp = v(mp_ac)
let held_mn = v(mn_ac)
echo "operating-point held $&held_mp $&held_mn $&held_tail"
.endc
