* DITHER LOGIC
* The LFSR runs in Icarus. Clock and reset cross with one threshold each, because an unknown
* state between two thresholds counts as an extra clock edge. Its outputs are inverted at the
* bridge and again by real inverters, which drive the stage.
Vreset rst_source 0 pwl(0 0 {treset} 0 {treset + 100p} {vdd})
Arx [clk rst_source] [clk_digital rst_digital] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
Alfsr [clk_digital rst_digital] [~bits_p1 ~bits_p2 ~bits_p3 ~bits_s] dither_lfsr
.model dither_lfsr d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dither"]
Atx [bits_p1 bits_p2 bits_p3 bits_s] [p1b p2b p3b sb] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
XNP1 p1 p1b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPP1 p1 p1b vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNP2 p2 p2b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPP2 p2 p2b vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNP3 p3 p3b 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPP3 p3 p3b vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNS s sb 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPS s sb vlogic vlogic sg13_lv_pmos w=1u l=0.13u
