* bazmdac on-resistance of the reset switches at the corner, for the model's reset residues
* Each switch has its gate driven as in phase 1 and 1 mV across it at the voltage it resets to.
.param vcmi=0.3 vcm=0.6 vsmall=1m
Vdd vdd 0 {vdd}
Vboost boost 0 {vcm + vdd}  ; bootstrapped gate, one supply above the input

* SUMMING NODES SHORTED ACROSS
Vmshort_s mshort_s 0 {vcmi}
Vmshort_d mshort_d 0 {vcmi + vsmall}
XMshort mshort_d vdd mshort_s 0 sg13_lv_nmos w=10u l=0.13u ng=2

* OUTPUTS SHORTED ACROSS
Voshort_s oshort_s 0 {vdd / 2}
Voshort_d oshort_d 0 {vdd / 2 + vsmall}
XOshort oshort_d vdd oshort_s 0 sg13_lv_nmos w=48u l=0.3u ng=8

* DAC PLATE TO VCM
Vdac_s dac_s 0 {vcm}
Vdac_d dac_d 0 {vcm + vsmall}
XDACN dac_d vdd dac_s 0 sg13_lv_nmos w=8u l=0.3u
XDACP dac_d 0 dac_s vdd sg13_lv_pmos w=16u l=0.3u

* DITHER PLATE TO VCM
Vdith_s dith_s 0 {vcm}
Vdith_d dith_d 0 {vcm + vsmall}
XDITHN dith_d vdd dith_s 0 sg13_lv_nmos w=1u l=0.3u
XDITHP dith_d 0 dith_s vdd sg13_lv_pmos w=2u l=0.3u

* INPUT SWITCH
Vinput_s input_s 0 {vcm}
Vinput_d input_d 0 {vcm + vsmall}
XINPUT input_d boost input_s 0 sg13_lv_nmos w=20u l=0.13u

.control
op
let r_mshort = 1m / abs(i(vmshort_d))
let r_oshort = 1m / abs(i(voshort_d))
let r_dac = 1m / abs(i(vdac_d))
let r_dither = 1m / abs(i(vdith_d))
let r_input = 1m / abs(i(vinput_d))
echo "model-switches $&r_mshort $&r_oshort $&r_dac $&r_dither $&r_input"
.endc
.end
