* bazmdac start-up from zero charge, supply ramp with the clock running
.param thigh=25n tlow=25n tramp=200n powered=0
.include benches/stage_parts.spi
.include benches/idle_inputs.spi
.include cells/subadc.spice
.include cells/stage.spice
.option method=gear reltol=1e-3
.save v(clk) v(outp) v(outn) @n.xstage.xota.xmtail.nsg13_lv_pmos[ids] @n.xstage.xota.xmsrcp.nsg13_lv_pmos[ids]

.control
tran 1n 1.8u uic
set wr_singlescale
set wr_vecnames
let tail = @n.xstage.xota.xmtail.nsg13_lv_pmos[ids]
let output_source = @n.xstage.xota.xmsrcp.nsg13_lv_pmos[ids]
wrdata startup.txt v(clk) v(outp) v(outn) tail output_source
.endc
.end
