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
