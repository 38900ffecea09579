.subckt ota inp inn outp outn sensep sensen cmfb vcmo vcmi vbp vbn vcasn vcasp phi1 phi1b phi1e phi2 phi2b vddtail vdd vss

* INPUT PAIR AND TAIL
XMtail tail vbp vddtail vdd sg13_lv_pmos w=600u l=0.5u ng=60  ; 1.2 mA at the 2 uA/um of XMpdio
XMinp dp inp tail tail sg13_lv_pmos w=360u l=0.2u ng=36  ; its flicker noise and the sampled noise of its Cgs on M balance near this area
XMinn dn inn tail tail sg13_lv_pmos w=360u l=0.2u ng=36
Ctail tail vss 20f  ; wire estimate

* FIRST STAGE CASCODES
XMcpp firstp vcasp dp dp sg13_lv_pmos w=450u l=0.3u ng=45  ; own well, low Vth keeps dp below the pair's triode edge
XMcpn firstn vcasp dn dn sg13_lv_pmos w=450u l=0.3u ng=45
XMcnp firstp vcasn sp vss sg13_lv_nmos w=180u l=0.5u ng=90  ; 3.3 uA/um, as XMrefc in bias
XMcnn firstn vcasn sn vss sg13_lv_nmos w=180u l=0.5u ng=90

* FIRST STAGE LOADS
* Half of each load follows the common-mode control, the rest runs from vbn.
* The tail's current moves by a few percent over corners against vbp's
* replica, and the controlled half absorbs it with 4 mV of common-mode error.
XMlfp sp vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=30  ; 300 uA at the 5 uA/um of XMref
XMlfn sn vbn vss vss sg13_lv_nmos w=60u l=0.5u ng=30
XMlcp sp vld vss vss sg13_lv_nmos w=60u l=0.5u ng=30  ; 300 uA, half the load sets the common-mode loop gain
XMlcn sn vld vss vss sg13_lv_nmos w=60u l=0.5u ng=30

* COMMON-MODE CONTROL
* A rising cmfb would raise the load current through a direct gate, which
* is the wrong sign around two stages. XMsense and XMmirror invert it.
XMsense vld cmfb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6  ; 120 uA when cmfb equals vbp
XMmirror vld vld vss vss sg13_lv_nmos w=24u l=0.5u ng=12  ; 5 uA/um, vld pole well above the loop
Cvld vld vss 10f  ; wire estimate

* OUTPUT STAGE
XMdrvp outp firstp vss vss sg13_lv_nmos w=72u l=0.3u ng=8  ; 340 uA, output pole leaves 76 degrees at ss hot
XMdrvn outn firstn vss vss sg13_lv_nmos w=72u l=0.3u ng=8
XMsrcp outp vbo vdd vdd sg13_lv_pmos w=170u l=0.5u ng=17  ; 340 uA, what the power budget leaves
XMsrcn outn vbo vdd vdd sg13_lv_pmos w=170u l=0.5u ng=17
Cfirstp firstp vss 15f  ; wire estimate
Cfirstn firstn vss 15f  ; wire estimate

* OUTPUT SOURCE BIAS
* The output sources have a gate line of their own. On vbp, the output
* common mode reached the tail through their gate-drain capacitance and
* left a slow pole-zero pair in the common-mode loop.
XMbon vbo vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4  ; 40 uA at the 5 uA/um of the loads
XMbop vbo vbo vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; 2 uA/um, as the output sources

* COMPENSATION
XRzp firstp zp vss rppd w=2u l=2.6u b=0  ; 380 ohm, left-half-plane zero near the output pole
XRzn firstn zn vss rppd w=2u l=2.6u b=0
XCcp zp outp cap_cmim w=35u l=35u  ; 1.85 pF, traded between noise and bandwidth
XCcn zn outn cap_cmim w=35u l=35u

* INPUT RESET
* The summing nodes are shorted to each other until the sampling edge. On
* their clamps alone they settled with 3 to 4 ns at ss cold and kept 0.1 to
* 0.3% of the phase-1 step at the sampling edge, the previous residue's
* included.
XMrsi inp phi1e inn vss sg13_lv_nmos w=10u l=0.13u ng=2  ; 300 ohm near VCMI, 1 ns into 6 pF, light load on phi1e

* OUTPUT RESET
* During phi1 the first-stage outputs and the outputs are shorted pairwise,
* and the common-mode loop keeps running through the sense capacitors, so
* phase 2 starts at VCMO with no differential left. The shorts carry no
* common-mode current and cannot fight the loop. At 1.08 V and -40 C a
* 0.3 um NMOS still conducts at VCMO where a 0.13 um one is nearly off,
* because the longer gate has the lower threshold in this kit.
XMrsf firstp phi1 firstn vss sg13_lv_nmos w=20u l=0.3u ng=4  ; 180 ohm at 0.43 V, first-stage gain under 1 in phi1
XMrso outp phi1 outn vss sg13_lv_nmos w=48u l=0.3u ng=8  ; 200 ohm at VCMO ss cold, 0.3 ns differential reset

* SWITCHED-CAPACITOR COMMON-MODE FEEDBACK
* The sense capacitors have ports of their own, tied to the outputs in the stage, so a bench can
* open the common-mode loop outside the OTA.
XCmp sensep cmfb cap_cmim w=10u l=10u  ; 155 fF, twice the gate of XMsense, 0.3 pF of load per output
XCmn sensen cmfb cap_cmim w=10u l=10u
XCsp csap csbp cap_cmim w=10u l=10u  ; equal to Cm, refresh settles in a few periods
XCsn csan csbn cap_cmim w=10u l=10u
Ccmfb cmfb vss 5f  ; wire estimate

* In phi2 these switches sit in series with Cs inside the common-mode loop.
* Minimum devices at mid-rail gave about 45 kohm at ss cold and a pole near
* the loop's crossing. The 0.3 um gates have the lower threshold.
XM1an csap phi1 vcmo vss sg13_lv_nmos w=4u l=0.3u ng=1  ; 2.4 kohm at 0.54 V ss cold, 0.25 ns into Cs
XM1ap csap phi1b vcmo vdd sg13_lv_pmos w=4u l=0.3u ng=1
XM1bn csbp phi1 vbp vss sg13_lv_nmos w=4u l=0.3u ng=1
XM1bp csbp phi1b vbp vdd sg13_lv_pmos w=4u l=0.3u ng=1
XM2an csap phi2 sensep vss sg13_lv_nmos w=4u l=0.3u ng=1
XM2ap csap phi2b sensep vdd sg13_lv_pmos w=4u l=0.3u ng=1
XM2bn csbp phi2 cmfb vss sg13_lv_nmos w=4u l=0.3u ng=1
XM2bp csbp phi2b cmfb vdd sg13_lv_pmos w=4u l=0.3u ng=1

XM1cn csan phi1 vcmo vss sg13_lv_nmos w=4u l=0.3u ng=1
XM1cp csan phi1b vcmo vdd sg13_lv_pmos w=4u l=0.3u ng=1
XM1dn csbn phi1 vbp vss sg13_lv_nmos w=4u l=0.3u ng=1
XM1dp csbn phi1b vbp vdd sg13_lv_pmos w=4u l=0.3u ng=1
XM2cn csan phi2 sensen vss sg13_lv_nmos w=4u l=0.3u ng=1
XM2cp csan phi2b sensen vdd sg13_lv_pmos w=4u l=0.3u ng=1
XM2dn csbn phi2 cmfb vss sg13_lv_nmos w=4u l=0.3u ng=1
XM2dp csbn phi2b cmfb vdd sg13_lv_pmos w=4u l=0.3u ng=1

.ends ota
