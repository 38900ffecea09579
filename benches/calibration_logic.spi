* CALIBRATION LOGIC
* The logic runs in Icarus and pairs the code it reads on CLK rise n+1 with the bits it launched
* before rise n. Every signal into it crosses with a single threshold, because an unknown state
* between two thresholds counts as an extra clock edge.
Vreset rst_source 0 pwl(0 0 {treset} 0 {treset + 100p} {vdd})
Arx [clk rst_source dp dm ph2] [clk_digital rst_digital dp_digital dm_digital ph2_digital] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* BACKEND DECISIONS
* The comparators clear dp and dm in the next phase 1, before CLK rises again, so the backend
* registers them on ph2's fall, with the residue it takes there.
Adp dp_digital ~ph2_digital null null dp_held null decision_register
Adm dm_digital ~ph2_digital null null dm_held null decision_register
.model decision_register d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p

* BACKEND CODE
* The 13-bit backend quantizes what the next stage keeps, clamps it to -4096..4095 and hands it over
* in two's complement, one source a bit. The next stage holds conversion n from ph2's fall until
* phase 2 of conversion n+1, so the code is steady when CLK rises.
Bcode code 0 V = max(-4096, min(4095, floor((v(nextp) - v(sump) - v(nextn) + v(sumn)) / 0.6 * 4096 + 0.5)))
Bunsigned unsigned 0 V = v(code) < 0 ? v(code) + 8192 : v(code)
Bbit12 bit12 0 V = {vdd} * (floor(v(unsigned) / 4096) - 2 * floor(v(unsigned) / 8192))
Bbit11 bit11 0 V = {vdd} * (floor(v(unsigned) / 2048) - 2 * floor(v(unsigned) / 4096))
Bbit10 bit10 0 V = {vdd} * (floor(v(unsigned) / 1024) - 2 * floor(v(unsigned) / 2048))
Bbit9 bit9 0 V = {vdd} * (floor(v(unsigned) / 512) - 2 * floor(v(unsigned) / 1024))
Bbit8 bit8 0 V = {vdd} * (floor(v(unsigned) / 256) - 2 * floor(v(unsigned) / 512))
Bbit7 bit7 0 V = {vdd} * (floor(v(unsigned) / 128) - 2 * floor(v(unsigned) / 256))
Bbit6 bit6 0 V = {vdd} * (floor(v(unsigned) / 64) - 2 * floor(v(unsigned) / 128))
Bbit5 bit5 0 V = {vdd} * (floor(v(unsigned) / 32) - 2 * floor(v(unsigned) / 64))
Bbit4 bit4 0 V = {vdd} * (floor(v(unsigned) / 16) - 2 * floor(v(unsigned) / 32))
Bbit3 bit3 0 V = {vdd} * (floor(v(unsigned) / 8) - 2 * floor(v(unsigned) / 16))
Bbit2 bit2 0 V = {vdd} * (floor(v(unsigned) / 4) - 2 * floor(v(unsigned) / 8))
Bbit1 bit1 0 V = {vdd} * (floor(v(unsigned) / 2) - 2 * floor(v(unsigned) / 4))
Bbit0 bit0 0 V = {vdd} * (v(unsigned) - 2 * floor(v(unsigned) / 2))
Acode [bit12 bit11 bit10 bit9 bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0]
+ [code12 code11 code10 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] code_in
.model code_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p

* LOGIC
Acalibration [clk_digital rst_digital dp_held dm_held code12 code11 code10 code9 code8 code7 code6
+ code5 code4 code3 code2 code1 code0] [~bits_p1 ~bits_p2 ~bits_p3 ~bits_s] calibration_logic
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calibration"]

* BIT DRIVERS
* The bits are inverted at the bridge and again by real inverters, which drive the stage.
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
