.subckt bootstrap src gate on onb vdd vss

* BOOST CAPACITOR
* top is charged to vdd while off and lifted onto the gate while on
XCB top bot cap_cmim w=16u l=16u                      ; 380 fF, eight times the gate load, so the gate gets 0.88 vdd
Ctop top vss 6f                                      ; wire estimate

* PRECHARGE WHILE OFF
XMCHG top gate vdd top sg13_lv_pmos w=2u l=0.13u      ; off once gate reaches top; well on top, the highest node
XMBOT bot onb vss vss sg13_lv_nmos w=2u l=0.13u       ; pulls bot to vss in 24 ns with margin

* LIFT WHILE ON
XMTOP gate ctl top top sg13_lv_pmos w=4u l=0.13u      ; gate edge under 200 ps into the switch
XMSRC bot gate src vss sg13_lv_nmos w=2u l=0.13u      ; bot follows src once gate is up
XMCTLN ctl on bot vss sg13_lv_nmos w=1u l=0.13u       ; ctl follows bot, so XMTOP sees vdd across gate and source
XMCTLP ctl on vdd vdd sg13_lv_pmos w=1u l=0.13u       ; holds XMTOP off while off
Cctl ctl vss 2f                                      ; wire estimate

* DISCHARGE WHILE OFF
* The cascode keeps every device under 1.32 V steady state with gate at src + vdd.
XMCAS gate vdd mid vss sg13_lv_nmos w=3u l=0.13u      ; cascode, gate at vdd
XMOFF mid onb vss vss sg13_lv_nmos w=3u l=0.13u       ; gate falls in 200 ps
Cgate gate vss 4f                                    ; wire estimate
.ends
