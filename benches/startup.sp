* bazmdac start-up from zero charge, supply ramp with the clock running
.param thigh=25n tlow=25n tramp=200n powered=0 design=1
.include benches/stage_parts.spi
.include benches/idle_inputs.spi
.include cells/subadc.spice
.include cells/stage.spice
.option method=gear reltol=1e-3 klu
.save v(clk) v(outp) v(outn) v(xstage.vcmo) @n.xstage.xota.xmtail.nsg13_lv_pmos[ids] @n.xstage.xota.xmsrcp.nsg13_lv_pmos[ids]
+ @n.xota_design.xmtail.nsg13_lv_pmos[ids] v(outp_design) v(outn_design) v(vcmo_design)

* DESIGN POINT
* The mirror ratios give the tail 1.2 mA (20 uA, twice that into XMpdio, 30 times that in XMtail),
* but the working tail sits 7% under it at ss_1v08_m40c, so the design value is solved at the corner.
* A copy of the bias and the OTA at full supply has both inputs on its own VCMI and phase 2 closed,
* and its switched-capacitor common-mode feedback is replaced by the DC equivalent, which holds cmfb as
* far from vbp as the outputs are from VCMO. The copy is solved as an operating point and left out of
* the transient, where it would add about a seventh to the CPU time.
.if (design == 1)
Vdesign vdd_design 0 {vdd}
Idesign vdd_design ibias_design 20u
Xbias_design ibias_design vcmo_design vcmi_design vbp_design vbn_design vcasn_design vcasp_design
+ vdd_design 0 bias
Ecmfb_design cmfb_design vbp_design value={(v(outp_design) + v(outn_design)) / 2 - v(vcmo_design)}
Xota_design vcmi_design vcmi_design outp_design outn_design outp_design outn_design cmfb_design
+ vcmo_design vcmi_design vbp_design vbn_design vcasn_design vcasp_design
+ 0 vdd_design 0 vdd_design 0 vdd_design vdd_design 0 ota
.endif

.control
op
let design_tail = @n.xota_design.xmtail.nsg13_lv_pmos[ids]
let design_common = (v(outp_design) + v(outn_design)) / 2
let design_vcmo = v(vcmo_design)
echo "startup-design $&design_tail $&design_common $&design_vcmo"
alterparam design = 0
reset

* The row allows 1000 ns from the ramp's end, and every band must then hold for three more
* periods: 200 + 1000 + 150 ns, and the clock fall after the last of them.
tran 1n 1.36u uic
set wr_singlescale
set wr_vecnames
let tail = @n.xstage.xota.xmtail.nsg13_lv_pmos[ids]
let output_source = @n.xstage.xota.xmsrcp.nsg13_lv_pmos[ids]
wrdata startup.txt v(clk) v(outp) v(outn) v(xstage.vcmo) tail output_source
.endc
.end
