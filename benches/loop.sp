* bazmdac phi2 loop gain, differential and common mode, by voltage and current injection
.include benches/phi2_network.spi
.include benches/operating_point.spi
.control
set wr_singlescale
set wr_vecnames

* DIFFERENTIAL
alter vinjp acmag = 0.5
alter vinjn acmag = -0.5
ac dec 10 1k 10G
let voltage_ratio = -(v(otap_ac) - v(otan_ac)) / (v(outp_ac) - v(outn_ac))
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = -0.5
ac dec 10 1k 10G
let returned = -(i(vinjp) - i(vinjn))
let current_ratio = -returned / (returned + 1)
let loop_gain = ({ac1.voltage_ratio} * current_ratio - 1) / ({ac1.voltage_ratio} + current_ratio + 2)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
wrdata loop_differential.txt loop_real loop_imag

* COMMON MODE
alter iinjp acmag = 0
alter iinjn acmag = 0
alter vinjp acmag = 0.5
alter vinjn acmag = 0.5
ac dec 10 1k 10G
let voltage_ratio = -(v(otap_ac) + v(otan_ac)) / (v(outp_ac) + v(outn_ac))
alter vinjp acmag = 0
alter vinjn acmag = 0
alter iinjp acmag = 0.5
alter iinjn acmag = 0.5
ac dec 10 1k 10G
let returned = -(i(vinjp) + i(vinjn))
let current_ratio = -returned / (returned + 1)
let loop_gain = ({ac3.voltage_ratio} * current_ratio - 1) / ({ac3.voltage_ratio} + current_ratio + 2)
let loop_real = real(loop_gain)
let loop_imag = imag(loop_gain)
wrdata loop_common.txt loop_real loop_imag
.endc
.end
