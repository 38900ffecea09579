* bazmdac capacitor groups of the array, seen at the summing nodes
.include cells/array.spice
.param sel_dacp=0 sel_dacm=0 sel_dith1=0 sel_dith2=0 sel_dith3=0

* SUMMING NODES
* Held at VCMI through zero-impedance sources whose current is read.
Vmp mp 0 dc 0.3 ac 0
Vmn mn 0 dc 0.3 ac 0
Vcmi vcmi 0 0.3

* PLATES ON PORTS
* Every negative-side source is in antiphase, as the differential transfer drives it, so a coupling
* from a plate of one half to the other half's summing node counts against the group.
Vcxp cxbp 0 dc 0.6 ac 0
Vcxn cxbn 0 dc 0.6 ac 0 180
Voutp outp 0 dc 0.6 ac 0
Voutn outn 0 dc 0.6 ac 0 180

* REFERENCES AND SUPPLY
Vdd vdd 0 {vdd}
Vrefp vrefp 0 dc 0.9 ac 0
Vrefn vrefn 0 dc 0.3 ac 0 180
Vcm vcm 0 0.6
Vin vin 0 0.6

* SWITCH GATES
* A selected group is switched as for q = +1: the positive side to VREFP through its hi switch (a
* PMOS, gate hib low) and the negative side to VREFN through its own hi switch (an NMOS, gate hi
* high). Every other group sits on VCM. The lo switches, and the input and VCM switches of Cx, are off.
Vdacp_hi dacp_hi 0 {vdd * sel_dacp}
Vdacp_hib dacp_hib 0 {vdd * (1 - sel_dacp)}
Vdacp_cm dacp_cm 0 {vdd * (1 - sel_dacp)}
Vdacp_cmb dacp_cmb 0 {vdd * sel_dacp}
Vdacm_hi dacm_hi 0 {vdd * sel_dacm}
Vdacm_hib dacm_hib 0 {vdd * (1 - sel_dacm)}
Vdacm_cm dacm_cm 0 {vdd * (1 - sel_dacm)}
Vdacm_cmb dacm_cmb 0 {vdd * sel_dacm}
Vdith1_hi dith1_hi 0 {vdd * sel_dith1}
Vdith1_hib dith1_hib 0 {vdd * (1 - sel_dith1)}
Vdith1_cm dith1_cm 0 {vdd * (1 - sel_dith1)}
Vdith1_cmb dith1_cmb 0 {vdd * sel_dith1}
Vdith2_hi dith2_hi 0 {vdd * sel_dith2}
Vdith2_hib dith2_hib 0 {vdd * (1 - sel_dith2)}
Vdith2_cm dith2_cm 0 {vdd * (1 - sel_dith2)}
Vdith2_cmb dith2_cmb 0 {vdd * sel_dith2}
Vdith3_hi dith3_hi 0 {vdd * sel_dith3}
Vdith3_hib dith3_hib 0 {vdd * (1 - sel_dith3)}
Vdith3_cm dith3_cm 0 {vdd * (1 - sel_dith3)}
Vdith3_cmb dith3_cmb 0 {vdd * sel_dith3}

XDUT mp mn outp outn vin vin vcm vcmi vrefp vrefn 0 0 0 0 0
+ dacp_hi dacp_hib 0 vdd dacp_cm dacp_cmb dacm_hi dacm_hib 0 vdd dacm_cm dacm_cmb
+ dith1_hi dith1_hib 0 vdd dith1_cm dith1_cmb dith2_hi dith2_hib 0 vdd dith2_cm dith2_cmb
+ dith3_hi dith3_hib 0 vdd dith3_cm dith3_cmb cxbp cxbn vdd 0 array

.control
* Each group is driven alone at 100 kHz, where the switches' time constants (under 1 ns)
* leave the current into M purely capacitive within 1e-7. The charge per volt on mp and on mn is
* printed with its sign, so the negative side's comes out negative.

* CX AND CF
alter vcxp acmag = 1
alter vcxn acmag = 1
ac lin 1 100k 100k
let omega = 2 * pi * 1e5
let cx_p = imag(i(vmp)) / omega
let cx_n = imag(i(vmn)) / omega
echo "capacitors-cx $&cx_p $&cx_n"
alter vcxp acmag = 0
alter vcxn acmag = 0
alter voutp acmag = 1
alter voutn acmag = 1
ac lin 1 100k 100k
let omega = 2 * pi * 1e5
let cf_p = imag(i(vmp)) / omega
let cf_n = imag(i(vmn)) / omega
echo "capacitors-cf $&cf_p $&cf_n"

* SWITCHED GROUPS
foreach group dacp dacm dith1 dith2 dith3
  alterparam sel_$group = 1
  reset
  alter voutp acmag = 0
  alter voutn acmag = 0
  alter vrefp acmag = 1
  alter vrefn acmag = 1
  ac lin 1 100k 100k
  let omega = 2 * pi * 1e5
  let c_p = imag(i(vmp)) / omega
  let c_n = imag(i(vmn)) / omega
  echo "capacitors-$group $&c_p $&c_n"
  alterparam sel_$group = 0
end
.endc
.end
