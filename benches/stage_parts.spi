.include benches/references.spi
.include benches/next_stage.spi

* STAGE SUPPLY
* The stage has its own supply source, so its power is read apart from the bench logic. Benches
* other than start-up keep it at vdd (powered = 1).
Vdd vdd 0 pwl(0 {powered * vdd} {tramp} {vdd})

* BIAS CURRENT
Ibias vdd ibias 20u

* CLOCK
Vclk clk_source 0 pulse(0 {vdd} 25n 100p 100p {thigh - 100p} {thigh + tlow})
Rclk clk_source clk 50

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

* NEXT STAGE
Xnext outp outn ph2 nextp nextn sump sumn gnextp gnextn cmi_next vlogic 0 next_stage
