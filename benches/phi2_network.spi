* AMPLIFICATION-PHASE NETWORK FOR SMALL-SIGNAL ANALYSIS
* The stage's own cells, wired as in the stage, with CLK held high so the clock generator holds
* phi2. The loop is opened at each OTA output by a zero-volt injection source and an injection
* current source, both silent unless a bench gives them an AC value. M, the CMFB node and the
* bootstrapped gates of the VCM switches and of the next stage's input switches have no DC path in
* phi2; they hang on inductors from sources that a bench sets to the values of a transient.
* The network has a supply of its own, so that the held operating point below can be solved with the
* transient's stage unpowered.
Vdd_ac vdd_ac 0 {vdd}
Vclock_ac clk_ac 0 {vdd}
.nodeset v(xclock_ac.p1_on)=0
Xclock_ac clk_ac phi1_ac phi1b_ac phi1e_ac phi1eb_ac phi2_ac phi2b_ac ph2_ac phih_ac phic_ac vdd_ac 0 clockgen
Ibias_ac vdd_ac ibias_ac 20u
Xbias_ac ibias_ac vcmo_ac vcmi_ac vbp_ac vbn_ac vcasn_ac vcasp_ac vdd_ac 0 bias
Vtail_ac vdd_ac vddtail_ac 0
Xota_ac mn_ac mp_ac otap_ac otan_ac outp_ac outn_ac cmfb_ac vcmo_ac vcmi_ac vbp_ac vbn_ac vcasn_ac vcasp_ac
+ phi1_ac phi1b_ac phi1e_ac phi2_ac phi2b_ac vddtail_ac vdd_ac 0 ota

* LOOP INJECTION
Vinjp outp_ac otap_ac dc 0 ac 0
Vinjn outn_ac otan_ac dc 0 ac 0
Iinjp 0 outp_ac dc 0 ac 0
Iinjn 0 outn_ac dc 0 ac 0

* SUMMING-NODE PROBE
Imp_ac 0 mp_ac dc 0 ac 0
Imn_ac 0 mn_ac dc 0 ac 0

* SWITCH DRIVES
* Decisions idle, s = 1, dither 1 0 1: in phi2 the dither plates sit on the references.
Xdecoder_ac 0 0 vdd_ac vdd_ac 0 vdd_ac phi1e_ac phi1eb_ac phi2_ac
+ dacp_hi_ac dacp_hib_ac dacp_lo_ac dacp_lob_ac dacp_cm_ac dacp_cmb_ac dacm_hi_ac dacm_hib_ac dacm_lo_ac dacm_lob_ac dacm_cm_ac dacm_cmb_ac
+ dith1_hi_ac dith1_hib_ac dith1_lo_ac dith1_lob_ac dith2_hi_ac dith2_hib_ac dith2_lo_ac dith2_lob_ac dith3_hi_ac dith3_hib_ac dith3_lo_ac dith3_lob_ac
+ vdd_ac 0 decoder
Xboostp_ac vcm ginp_ac phi1_ac phi1b_ac vdd_ac 0 bootstrap
Xboostn_ac vcm ginn_ac phi1_ac phi1b_ac vdd_ac 0 bootstrap
Xboostcm_ac vcm gcm_ac phi2_ac phi2b_ac vdd_ac 0 bootstrap
Xarray_ac mp_ac mn_ac outp_ac outn_ac vcm vcm vcm vcmi_ac vrefp vrefn phi1e_ac ginp_ac ginn_ac gcm_ac gcm_ac
+ dacp_hi_ac dacp_hib_ac dacp_lo_ac dacp_lob_ac dacp_cm_ac dacp_cmb_ac dacm_hi_ac dacm_hib_ac dacm_lo_ac dacm_lob_ac dacm_cm_ac dacm_cmb_ac
+ dith1_hi_ac dith1_hib_ac dith1_lo_ac dith1_lob_ac phi1_ac phi1b_ac dith2_hi_ac dith2_hib_ac dith2_lo_ac dith2_lob_ac phi1_ac phi1b_ac
+ dith3_hi_ac dith3_hib_ac dith3_lo_ac dith3_lob_ac phi1_ac phi1b_ac cxbp_ac cxbn_ac vdd_ac 0 array
Xsubadc_ac vcm vcm ginp_ac ginn_ac vrefp vrefn phi1b_ac phi1eb_ac phih_ac phic_ac dp_ac dm_ac vdd_ac 0 subadc

* NEXT STAGE INPUT
Xnext_ac outp_ac outn_ac ph2_ac nextp_ac nextn_ac sump_ac sumn_ac gnextp_ac gnextn_ac cmi_next vlogic 0 next_stage

* HOLDS
* The inductors are raised to 1e15 H for the small-signal analyses, where they are open, so what holds
* the DC values stays out of every result. During the transient they are 1 uH and hold this network
* where its operating point put it. At 1 GH they let M float at the transient's start, the loop closed
* through Cf while the OTA sat railed, and the transient stopped at its first steps at three corners.
* M sits at the transient's common mode. Its differential and the CMFB node are trimmed so that the
* outputs land where the transient left them; held at fixed values, the open loop at DC would rail them.
* The CMFB trim is limited to 0.3 V about the transient's value, because beyond it a second operating
* point exists with the bias collapsed. The trim is off (servo_gain 0) during the transient and set to
* 10 for the operating point. A bench that moves the network to phi1, where M has the clamp, releases
* M by raising Rmp_ac and Rmn_ac.
Vtarget_mcm target_mcm 0 0.3
Vtarget_od target_od 0 0
Vtarget_ocm target_ocm 0 0.6
Vtarget_cmfb target_cmfb 0 0.6
Vservo servo_gain 0 0
Bservo_od servo_od 0 v = v(servo_gain) * (v(target_od) - (v(otap_ac) - v(otan_ac)))
Bhold_mp hold_mp 0 v = v(target_mcm) - v(servo_od) / 2
Bhold_mn hold_mn 0 v = v(target_mcm) + v(servo_od) / 2
Bhold_cmfb hold_cmfb 0 v = v(target_cmfb) + 0.3 * tanh(v(servo_gain) * ((v(otap_ac) + v(otan_ac)) / 2 - v(target_ocm)) / 0.3)
Lmp_ac mp_ac release_mp 1u
Rmp_ac release_mp hold_mp 1
Lmn_ac mn_ac release_mn 1u
Rmn_ac release_mn hold_mn 1
Lcmfb_ac cmfb_ac hold_cmfb 1u
Lgcm_ac gcm_ac hold_gcm 1u
Vhold_gcm hold_gcm 0 1.8
Lgnextp_ac gnextp_ac hold_gnextp 1u
Vhold_gnextp hold_gnextp 0 {vdd}
Lgnextn_ac gnextn_ac hold_gnextn 1u
Vhold_gnextn hold_gnextn 0 {vdd}
