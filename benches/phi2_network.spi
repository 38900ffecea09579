* AMPLIFICATION-PHASE NETWORK FOR SMALL-SIGNAL ANALYSIS
* The bias, the OTA, the array, the input and VCM bootstraps and the next stage's input network, wired as
* in the stage. The clock generator, decoder and sub-ADC are left out: the lines they drive come from the
* sources and gates under PHASE DRIVES and SWITCH DRIVES. The loop is opened at each OTA output by a
* zero-volt injection source and an injection current source, both silent unless a bench gives them an
* AC value. M, the CMFB node and the bootstrapped gates of the VCM switches and of the next stage's input
* switches have no DC path in phase 2; they hang on inductors from sources that a bench sets to the
* values of the network's own transient (operating_point.spi).
.include benches/references.spi
.include benches/next_stage.spi
.param tsample=24n tswitch={tsample + 1n}

* SUPPLY AND BIAS
Vdd_ac vdd_ac 0 {vdd}
Ibias_ac vdd_ac ibias_ac 20u
Xbias_ac ibias_ac vcmo_ac vcmi_ac vbp_ac vbn_ac vcasn_ac vcasp_ac vdd_ac 0 bias

* AMPLIFIER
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

* PHASE DRIVES
* The phase lines come from copies of the clock generator's last stages, so they have its drivers'
* impedance, edges and order. Each source stands for the gate ahead of those stages: enable1 for p1_a,
* enable2 for p2_b, and enable_input for p1_d2 as the input bootstraps see it. In a transient the
* network starts in phase 1, phi1e falls at tsample and phase 2 starts after tswitch. The DC value of
* every source is its phase-2 level, so an operating point or a small-signal analysis sees phase 2
* unless a bench moves the sources. The input bootstraps start off, as phase 2 leaves them, so that
* their capacitors are charged when they turn on 0.5 ns into the transient.
.subckt phase_driver in out vdd vss wn=1u wp=2u fingers_n=1 fingers_p=1
XN out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={fingers_n}
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={fingers_p}
.ends

Venable1 enable1_ac 0 dc {vdd} pwl(0 0 {tsample - 50p} 0 {tsample + 50p} {vdd})
Venable2 enable2_ac 0 dc 0 pwl(0 {vdd} {tswitch - 50p} {vdd} {tswitch + 50p} 0)
Venable_input enable_input_ac 0 dc {vdd} pwl(0 {vdd} 0.45n {vdd} 0.55n 0 {tsample + 50p} 0 {tsample + 150p} {vdd})

Xphi1e_ac enable1_ac phi1e_ac vdd_ac 0 phase_driver wn=6u wp=12u fingers_n=2 fingers_p=4
Xp1d1_ac enable1_ac p1d1_ac vdd_ac 0 phase_driver wn=1u wp=2u
Xp1d2_ac p1d1_ac p1d2_ac vdd_ac 0 phase_driver wn=3u wp=6u fingers_p=2
Xphi1_ac p1d2_ac phi1_ac vdd_ac 0 phase_driver wn=12u wp=24u fingers_n=4 fingers_p=8
Xp1bpre_ac p1d2_ac p1bpre_ac vdd_ac 0 phase_driver wn=2u wp=4u
Xphi1b_ac p1bpre_ac phi1b_ac vdd_ac 0 phase_driver wn=8u wp=16u fingers_n=2 fingers_p=4

Xph2_ac enable2_ac ph2_ac vdd_ac 0 phase_driver wn=6u wp=12u fingers_n=2 fingers_p=4
Xp2d1_ac enable2_ac p2d1_ac vdd_ac 0 phase_driver wn=1u wp=2u
Xp2d2_ac p2d1_ac p2d2_ac vdd_ac 0 phase_driver wn=4u wp=8u fingers_n=2 fingers_p=2
Xphi2_ac p2d2_ac phi2_ac vdd_ac 0 phase_driver wn=16u wp=32u fingers_n=4 fingers_p=8
Xp2bpre_ac p2d2_ac p2bpre_ac vdd_ac 0 phase_driver wn=3u wp=6u fingers_p=2
Xphi2b_ac p2bpre_ac phi2b_ac vdd_ac 0 phase_driver wn=12u wp=24u fingers_n=4 fingers_p=8

Xinput_on_ac enable_input_ac input_on_ac vdd_ac 0 phase_driver wn=12u wp=24u fingers_n=4 fingers_p=8
Xinput_pre_ac enable_input_ac input_pre_ac vdd_ac 0 phase_driver wn=2u wp=4u
Xinput_onb_ac input_pre_ac input_onb_ac vdd_ac 0 phase_driver wn=8u wp=16u fingers_n=2 fingers_p=4

* SWITCH DRIVES
* Decisions idle, s = 1, dither 1 0 1, at the decoder's levels: both DAC capacitors stay on VCM, the
* first and third dither plates go to VREFN and the second to VREFP in phase 2. The lines that switch
* follow phi2 through gates of the decoder's output sizes (its NAND2 as an inverter of the same drive).
Xdith1_lob_ac phi2_ac dith1_lob_ac vdd_ac 0 phase_driver wn=0.5u wp=1u
Xdith1_lo_ac dith1_lob_ac dith1_lo_ac vdd_ac 0 phase_driver wn=0.5u wp=1u
Xdith2_hib_ac phi2_ac dith2_hib_ac vdd_ac 0 phase_driver wn=0.5u wp=1u
Xdith2_hi_ac dith2_hib_ac dith2_hi_ac vdd_ac 0 phase_driver wn=0.5u wp=1u
Xdith3_lob_ac phi2_ac dith3_lob_ac vdd_ac 0 phase_driver wn=0.5u wp=1u
Xdith3_lo_ac dith3_lob_ac dith3_lo_ac vdd_ac 0 phase_driver wn=0.5u wp=1u

* BOOTSTRAPS AND ARRAY
Xboostp_ac vcm ginp_ac input_on_ac input_onb_ac vdd_ac 0 bootstrap
Xboostn_ac vcm ginn_ac input_on_ac input_onb_ac vdd_ac 0 bootstrap
Xboostcm_ac vcm gcm_ac phi2_ac phi2b_ac vdd_ac 0 bootstrap
* Cx plate b starts on VCM, where phase 2 leaves it. From the 1 Tohm shunts alone it started at 0.25 V,
* and its step onto VCM through the input switch kicked VCMI, which recovers over microseconds.
.ic v(cxbp_ac)=0.6 v(cxbn_ac)=0.6
Xarray_ac mp_ac mn_ac outp_ac outn_ac vcm vcm vcm vcmi_ac vrefp vrefn phi1e_ac ginp_ac ginn_ac gcm_ac gcm_ac
+ 0 vdd_ac 0 vdd_ac vdd_ac 0 0 vdd_ac 0 vdd_ac vdd_ac 0
+ 0 vdd_ac dith1_lo_ac dith1_lob_ac phi1_ac phi1b_ac dith2_hi_ac dith2_hib_ac 0 vdd_ac phi1_ac phi1b_ac
+ 0 vdd_ac dith3_lo_ac dith3_lob_ac phi1_ac phi1b_ac cxbp_ac cxbn_ac vdd_ac 0 array

* NEXT STAGE INPUT
Xnext_ac outp_ac outn_ac ph2_ac nextp_ac nextn_ac sump_ac sumn_ac gnextp_ac gnextn_ac cmi_next vlogic 0 next_stage

* HOLDS
* Each floating node hangs on an inductor and a resistor from its hold source. The inductors are 1 uH in
* the transient, and a bench raises them to 1e15 H after it, so that they are open in the small-signal
* analyses and still a short in an operating point. At 1e15 H in the transient the solver ran away
* (M at 4.8 V within 0.3 ns at ss_1v08_95c). A hold's resistor is 1 ohm where an operating point must
* hold the node and 1e15 ohm where the node finds its own value.
* The transient starts in phase 1 with only the CMFB node held, through a switch that opens 10 ps into
* the run. It is held with the charge the stage keeps from cycle to cycle (refresh = 1): the node sits
* vbp - vcmo above the output common mode, the voltage to which the sense capacitors are refreshed, so
* phase 2 moves no charge through them. This hold is limited to 0.3 V about vdd - 0.55 V, where the
* stage's operating point starts the node. About vbp instead, it found the operating point with the bias
* collapsed at three corners, vbp near vdd and the CMFB node above it.
* For the held operating point M sits at the transient's common mode. Its differential and the CMFB node
* are trimmed so that the outputs land where the transient left them; held at fixed values, the open
* loop at DC would rail them. The CMFB trim is limited to 0.3 V about the transient's value, because
* beyond it a second operating point exists with the bias collapsed. The trim is off (servo_gain 0)
* until a bench sets it.
* B-source expressions take a parameter in braces as bare text, so {vdd} always stands in parentheses.
Vtarget_mcm target_mcm 0 0.3
Vtarget_od target_od 0 0
Vtarget_ocm target_ocm 0 0.6
Vtarget_cmfb target_cmfb 0 0.6
Vservo servo_gain 0 0
Vrefresh refresh 0 1
Vcmfb_switch cmfb_switch 0 dc 1 pwl(0 1 5p 1 10p 0)
Bservo_od servo_od 0 v = v(servo_gain) * (v(target_od) - (v(otap_ac) - v(otan_ac)))
Bhold_mp hold_mp 0 v = v(target_mcm) - v(servo_od) / 2
Bhold_mn hold_mn 0 v = v(target_mcm) + v(servo_od) / 2
Bhold_cmfb hold_cmfb 0 v = v(refresh) * (({vdd} - 0.55)
+ + 0.3 * tanh(((v(otap_ac) + v(otan_ac)) / 2 + v(vbp_ac) - v(vcmo_ac) - ({vdd} - 0.55)) / 0.3))
+ + (1 - v(refresh)) * (v(target_cmfb) + 0.3 * tanh(v(servo_gain) * ((v(otap_ac) + v(otan_ac)) / 2 - v(target_ocm)) / 0.3))
.nodeset v(cmfb_ac)={vdd - 0.55}
.model hold_switch sw vt=0.5 vh=0.2 ron=1 roff=1e15
Lmp_ac mp_ac release_mp 1u
Rmp_ac release_mp hold_mp 1e15
Lmn_ac mn_ac release_mn 1u
Rmn_ac release_mn hold_mn 1e15
Lcmfb_ac cmfb_ac release_cmfb 1u
Scmfb_ac release_cmfb hold_cmfb cmfb_switch 0 hold_switch
Lgcm_ac gcm_ac release_gcm 1u
Rgcm_ac release_gcm hold_gcm 1e15
Vhold_gcm hold_gcm 0 0
Lgnextp_ac gnextp_ac release_gnextp 1u
Rgnextp_ac release_gnextp hold_gnextp 1e15
Vhold_gnextp hold_gnextp 0 0
Lgnextn_ac gnextn_ac release_gnextn 1u
Rgnextn_ac release_gnextn hold_gnextn 1e15
Vhold_gnextn hold_gnextn 0 0
