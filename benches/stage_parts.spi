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

* STAGE
* The clock generator's loop acts as a latch while gmin stepping holds CLK near mid-supply, so the
* operating point starts it in phase 1, where CLK is low at time zero.
.nodeset v(xstage.xclock.p1_on)={vdd} v(xstage.xclock.clk_late)=0 v(xstage.xclock.p2_onb)={vdd}
Xstage vinp vinn outp outn vrefp vrefn vcm ibias clk p1 p2 p3 s dp dm ph2 vdd 0 stage

* NEXT STAGE INPUT
* 15 Cu per side behind a transmission gate that tracks while ph2 is high.
XNSP outp ph2 nextp 0 sg13_lv_nmos w=8u l=0.13u
XPSP outp ph2b nextp vlogic sg13_lv_pmos w=16u l=0.13u
XCNP nextp 0 cap_cmim w=22.3u l=22.3u
XNSN outn ph2 nextn 0 sg13_lv_nmos w=8u l=0.13u
XPSN outn ph2b nextn vlogic sg13_lv_pmos w=16u l=0.13u
XCNN nextn 0 cap_cmim w=22.3u l=22.3u
XNPH ph2b ph2 0 0 sg13_lv_nmos w=2u l=0.13u
XPPH ph2b ph2 vlogic vlogic sg13_lv_pmos w=4u l=0.13u
