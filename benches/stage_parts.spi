* SUPPLIES
* The stage has its own supply source, so its power is read apart from the bench logic. Benches
* other than start-up keep it at vdd (powered = 1).
Vdd vdd 0 pwl(0 {powered * vdd} {tramp} {vdd})
Vlogic vlogic 0 {vdd}

* REFERENCES
* 5 ohm and 100 pF stand for a reference buffer and its bypass.
Vrefp refp_source 0 0.9
Rrefp refp_source vrefp 5
Crefp vrefp 0 100p
Vrefn refn_source 0 0.3
Rrefn refn_source vrefn 5
Crefn vrefn 0 100p
Vcm cm_source 0 0.6
Rcm cm_source vcm 5
Ccm vcm 0 100p

* BIAS CURRENT
Ibias vdd ibias 20u

* CLOCK
Vclk clk_source 0 pulse(0 {vdd} 25n 100p 100p {thigh - 100p} {thigh + tlow})
Rclk clk_source clk 50

* SOLVER
* 1 Tohm from every node to ground gives the next stage's floating plates an operating point. It moves
* no charge that a bench reads by more than a microvolt.
.option rshunt=1e12

* STAGE
* The clock generator's loop acts as a latch while gmin stepping holds CLK near mid-supply, so the
* operating point starts it in phase 1, where CLK is low at time zero.
.nodeset v(xstage.xclock.p1_on)={vdd} v(xstage.xclock.clk_late)=0 v(xstage.xclock.p2_onb)={vdd}
* The OTA's common-mode feedback node has no DC path, so an operating point has a free direction and
* lands with the outputs at a rail, or fails. The node starts every operating point near its working
* value, and for a transient it is held there with the outputs and the first-stage outputs, which are
* released when the transient starts.
.nodeset v(xstage.cmfb)={vdd - 0.55}
.ic v(xstage.cmfb)={powered * (vdd - 0.55)} v(outp)={powered * vdd / 2} v(outn)={powered * vdd / 2}
+ v(xstage.xota.firstp)={powered * 0.4 * vdd} v(xstage.xota.firstn)={powered * 0.4 * vdd}
Xstage vinp vinn outp outn vrefp vrefn vcm ibias clk p1 p2 p3 s dp dm ph2 vdd 0 stage

* NEXT STAGE INPUT
* The next stage samples as this stage samples its own input: 15 Cu per side between plate b (next)
* and plate a (sum), plate a clamped to the next stage's input common mode until ph2 falls, and a
* bootstrapped input switch that opens three gate delays later. What it keeps is the voltage across
* its capacitors once the clamps are open. Its own supply is vlogic, so the stage's power excludes it.
.subckt next_stage inp inn ph2 nextp nextn sump sumn gatep gaten cmi vdd vss

* DELAYED PHASE
XND1 ph2x ph2 vss vss sg13_lv_nmos w=1u l=0.13u  ; light load on ph2
XPD1 ph2x ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XND2 ph2d ph2x vss vss sg13_lv_nmos w=2u l=0.13u  ; drives both bootstraps' on inputs and XND3
XPD2 ph2d ph2x vdd vdd sg13_lv_pmos w=4u l=0.13u
XND3 ph2db ph2d vss vss sg13_lv_nmos w=2u l=0.13u  ; both bootstraps' off inputs, 10 um of gate
XPD3 ph2db ph2d vdd vdd sg13_lv_pmos w=4u l=0.13u

* INPUT SWITCHES
XBOOTP inp gatep ph2d ph2db vdd vss bootstrap
XBOOTN inn gaten ph2d ph2db vdd vss bootstrap
XSWP inp gatep nextp vss sg13_lv_nmos w=10u l=0.13u  ; half the stage's input switch for half its capacitor
XSWN inn gaten nextn vss sg13_lv_nmos w=10u l=0.13u

* PLATE-A CLAMPS
XCLP sump ph2 cmi vss sg13_lv_nmos w=4u l=0.13u  ; 0.5 kohm at 0.3 V, with the switch 0.6 ns into 15 Cu
XCLN sumn ph2 cmi vss sg13_lv_nmos w=4u l=0.13u

* CAPACITORS
XCP01 sump nextp cap_cmim w=6.3u l=6.3u
XCP02 sump nextp cap_cmim w=6.3u l=6.3u
XCP03 sump nextp cap_cmim w=6.3u l=6.3u
XCP04 sump nextp cap_cmim w=6.3u l=6.3u
XCP05 sump nextp cap_cmim w=6.3u l=6.3u
XCP06 sump nextp cap_cmim w=6.3u l=6.3u
XCP07 sump nextp cap_cmim w=6.3u l=6.3u
XCP08 sump nextp cap_cmim w=6.3u l=6.3u
XCP09 sump nextp cap_cmim w=6.3u l=6.3u
XCP10 sump nextp cap_cmim w=6.3u l=6.3u
XCP11 sump nextp cap_cmim w=6.3u l=6.3u
XCP12 sump nextp cap_cmim w=6.3u l=6.3u
XCP13 sump nextp cap_cmim w=6.3u l=6.3u
XCP14 sump nextp cap_cmim w=6.3u l=6.3u
XCP15 sump nextp cap_cmim w=6.3u l=6.3u
XCN01 sumn nextn cap_cmim w=6.3u l=6.3u
XCN02 sumn nextn cap_cmim w=6.3u l=6.3u
XCN03 sumn nextn cap_cmim w=6.3u l=6.3u
XCN04 sumn nextn cap_cmim w=6.3u l=6.3u
XCN05 sumn nextn cap_cmim w=6.3u l=6.3u
XCN06 sumn nextn cap_cmim w=6.3u l=6.3u
XCN07 sumn nextn cap_cmim w=6.3u l=6.3u
XCN08 sumn nextn cap_cmim w=6.3u l=6.3u
XCN09 sumn nextn cap_cmim w=6.3u l=6.3u
XCN10 sumn nextn cap_cmim w=6.3u l=6.3u
XCN11 sumn nextn cap_cmim w=6.3u l=6.3u
XCN12 sumn nextn cap_cmim w=6.3u l=6.3u
XCN13 sumn nextn cap_cmim w=6.3u l=6.3u
XCN14 sumn nextn cap_cmim w=6.3u l=6.3u
XCN15 sumn nextn cap_cmim w=6.3u l=6.3u

* WIRE ESTIMATES
CWNP nextp vss 10f
CWNN nextn vss 10f
CWSP sump vss 15f
CWSN sumn vss 15f
CWD ph2d vss 5f
.ends

* 5 ohm and 100 pF stand for the next stage's input common-mode source.
Vcmi_next cmi_source 0 0.3
Rcmi_next cmi_source cmi_next 5
Ccmi_next cmi_next 0 100p
Xnext outp outn ph2 nextp nextn sump sumn gnextp gnextn cmi_next vlogic 0 next_stage
