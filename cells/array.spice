.subckt array mp mn outp outn vinp vinn vcm vcmi vrefp vrefn phi1e ginp ginn gcmp gcmn
+ dacp_hi dacp_hib dacp_lo dacp_lob dacp_cm dacp_cmb dacm_hi dacm_hib dacm_lo dacm_lob dacm_cm dacm_cmb
+ dith1_hi dith1_hib dith1_lo dith1_lob dith1_cm dith1_cmb dith2_hi dith2_hib dith2_lo dith2_lob dith2_cm dith2_cmb
+ dith3_hi dith3_hib dith3_lo dith3_lob dith3_cm dith3_cmb cxbp cxbn vdd vss

* Every unit is its own cap_cmim instance, 6.3 um square for 60 fF, so each one draws
* its own mismatch. Plate a (the first terminal) is on the summing node.

* POSITIVE SIDE

* Cx, 30 Cu
XCXP01 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP02 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP03 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP04 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP05 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP06 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP07 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP08 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP09 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP10 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP11 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP12 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP13 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP14 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP15 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP16 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP17 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP18 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP19 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP20 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP21 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP22 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP23 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP24 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP25 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP26 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP27 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP28 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP29 mp cxbp cap_cmim w=6.3u l=6.3u
XCXP30 mp cxbp cap_cmim w=6.3u l=6.3u

* Cf, 15 Cu, plate b on the output
XCFP01 mp outp cap_cmim w=6.3u l=6.3u
XCFP02 mp outp cap_cmim w=6.3u l=6.3u
XCFP03 mp outp cap_cmim w=6.3u l=6.3u
XCFP04 mp outp cap_cmim w=6.3u l=6.3u
XCFP05 mp outp cap_cmim w=6.3u l=6.3u
XCFP06 mp outp cap_cmim w=6.3u l=6.3u
XCFP07 mp outp cap_cmim w=6.3u l=6.3u
XCFP08 mp outp cap_cmim w=6.3u l=6.3u
XCFP09 mp outp cap_cmim w=6.3u l=6.3u
XCFP10 mp outp cap_cmim w=6.3u l=6.3u
XCFP11 mp outp cap_cmim w=6.3u l=6.3u
XCFP12 mp outp cap_cmim w=6.3u l=6.3u
XCFP13 mp outp cap_cmim w=6.3u l=6.3u
XCFP14 mp outp cap_cmim w=6.3u l=6.3u
XCFP15 mp outp cap_cmim w=6.3u l=6.3u

* CD+, 15 Cu
XCDPP01 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP02 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP03 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP04 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP05 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP06 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP07 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP08 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP09 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP10 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP11 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP12 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP13 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP14 mp dacpbp cap_cmim w=6.3u l=6.3u
XCDPP15 mp dacpbp cap_cmim w=6.3u l=6.3u

* CD-, 15 Cu
XCDMP01 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP02 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP03 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP04 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP05 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP06 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP07 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP08 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP09 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP10 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP11 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP12 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP13 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP14 mp dacmbp cap_cmim w=6.3u l=6.3u
XCDMP15 mp dacmbp cap_cmim w=6.3u l=6.3u

* DITHER, 1 Cu EACH
XCP1P mp dith1bp cap_cmim w=6.3u l=6.3u
XCP2P mp dith2bp cap_cmim w=6.3u l=6.3u
XCP3P mp dith3bp cap_cmim w=6.3u l=6.3u

* SAMPLING SWITCHES
XSINP vinp ginp cxbp vss sg13_lv_nmos w=20u l=0.13u ; 100 ohm at ss cold with the bootstrapped gate
XSCMP vcm gcmp cxbp vss sg13_lv_nmos w=20u l=0.13u ; inside the phi2 loop, under 150 ohm
XCLAMPP mp phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u ; resets 4.7 pF to VCMI well inside 24 ns

* REFERENCE SWITCHES
* On this side hi takes a plate to VREFP and lo to VREFN.
XDACPHP dacpbp dacp_hib vrefp vdd sg13_lv_pmos w=16u l=0.13u ; 100 ohm at ss cold, 90 ps into 0.9 pF
XDACPLP dacpbp dacp_lo vrefn vss sg13_lv_nmos w=8u l=0.13u
XDACPCNP dacpbp dacp_cm vcm vss sg13_lv_nmos w=8u l=0.3u ; long gate for a lower threshold at mid-rail, 1.5 ns reset
XDACPCPP dacpbp dacp_cmb vcm vdd sg13_lv_pmos w=16u l=0.3u
XDACMHP dacmbp dacm_hib vrefp vdd sg13_lv_pmos w=16u l=0.13u
XDACMLP dacmbp dacm_lo vrefn vss sg13_lv_nmos w=8u l=0.13u
XDACMCNP dacmbp dacm_cm vcm vss sg13_lv_nmos w=8u l=0.3u
XDACMCPP dacmbp dacm_cmb vcm vdd sg13_lv_pmos w=16u l=0.3u
XDITH1HP dith1bp dith1_hib vrefp vdd sg13_lv_pmos w=2u l=0.13u ; a fifteenth of the DAC switch for the same time constant
XDITH1LP dith1bp dith1_lo vrefn vss sg13_lv_nmos w=1u l=0.13u
XDITH1CNP dith1bp dith1_cm vcm vss sg13_lv_nmos w=1u l=0.3u
XDITH1CPP dith1bp dith1_cmb vcm vdd sg13_lv_pmos w=2u l=0.3u
XDITH2HP dith2bp dith2_hib vrefp vdd sg13_lv_pmos w=2u l=0.13u
XDITH2LP dith2bp dith2_lo vrefn vss sg13_lv_nmos w=1u l=0.13u
XDITH2CNP dith2bp dith2_cm vcm vss sg13_lv_nmos w=1u l=0.3u
XDITH2CPP dith2bp dith2_cmb vcm vdd sg13_lv_pmos w=2u l=0.3u
XDITH3HP dith3bp dith3_hib vrefp vdd sg13_lv_pmos w=2u l=0.13u
XDITH3LP dith3bp dith3_lo vrefn vss sg13_lv_nmos w=1u l=0.13u
XDITH3CNP dith3bp dith3_cm vcm vss sg13_lv_nmos w=1u l=0.3u
XDITH3CPP dith3bp dith3_cmb vcm vdd sg13_lv_pmos w=2u l=0.3u


* NEGATIVE SIDE

* Cx, 30 Cu
XCXN01 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN02 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN03 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN04 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN05 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN06 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN07 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN08 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN09 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN10 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN11 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN12 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN13 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN14 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN15 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN16 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN17 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN18 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN19 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN20 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN21 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN22 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN23 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN24 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN25 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN26 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN27 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN28 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN29 mn cxbn cap_cmim w=6.3u l=6.3u
XCXN30 mn cxbn cap_cmim w=6.3u l=6.3u

* Cf, 15 Cu, plate b on the output
XCFN01 mn outn cap_cmim w=6.3u l=6.3u
XCFN02 mn outn cap_cmim w=6.3u l=6.3u
XCFN03 mn outn cap_cmim w=6.3u l=6.3u
XCFN04 mn outn cap_cmim w=6.3u l=6.3u
XCFN05 mn outn cap_cmim w=6.3u l=6.3u
XCFN06 mn outn cap_cmim w=6.3u l=6.3u
XCFN07 mn outn cap_cmim w=6.3u l=6.3u
XCFN08 mn outn cap_cmim w=6.3u l=6.3u
XCFN09 mn outn cap_cmim w=6.3u l=6.3u
XCFN10 mn outn cap_cmim w=6.3u l=6.3u
XCFN11 mn outn cap_cmim w=6.3u l=6.3u
XCFN12 mn outn cap_cmim w=6.3u l=6.3u
XCFN13 mn outn cap_cmim w=6.3u l=6.3u
XCFN14 mn outn cap_cmim w=6.3u l=6.3u
XCFN15 mn outn cap_cmim w=6.3u l=6.3u

* CD+, 15 Cu
XCDPN01 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN02 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN03 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN04 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN05 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN06 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN07 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN08 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN09 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN10 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN11 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN12 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN13 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN14 mn dacpbn cap_cmim w=6.3u l=6.3u
XCDPN15 mn dacpbn cap_cmim w=6.3u l=6.3u

* CD-, 15 Cu
XCDMN01 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN02 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN03 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN04 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN05 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN06 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN07 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN08 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN09 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN10 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN11 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN12 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN13 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN14 mn dacmbn cap_cmim w=6.3u l=6.3u
XCDMN15 mn dacmbn cap_cmim w=6.3u l=6.3u

* DITHER, 1 Cu EACH
XCP1N mn dith1bn cap_cmim w=6.3u l=6.3u
XCP2N mn dith2bn cap_cmim w=6.3u l=6.3u
XCP3N mn dith3bn cap_cmim w=6.3u l=6.3u

* SAMPLING SWITCHES
XSINN vinn ginn cxbn vss sg13_lv_nmos w=20u l=0.13u ; 100 ohm at ss cold with the bootstrapped gate
XSCMN vcm gcmn cxbn vss sg13_lv_nmos w=20u l=0.13u ; inside the phi2 loop, under 150 ohm
XCLAMPN mn phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u ; resets 4.7 pF to VCMI well inside 24 ns

* REFERENCE SWITCHES
* On this side hi takes a plate to VREFN and lo to VREFP, the mirror of the positive side.
XDACPHN dacpbn dacp_hi vrefn vss sg13_lv_nmos w=8u l=0.13u ; 100 ohm at ss cold, 90 ps into 0.9 pF
XDACPLN dacpbn dacp_lob vrefp vdd sg13_lv_pmos w=16u l=0.13u
XDACPCNN dacpbn dacp_cm vcm vss sg13_lv_nmos w=8u l=0.3u ; long gate for a lower threshold at mid-rail, 1.5 ns reset
XDACPCPN dacpbn dacp_cmb vcm vdd sg13_lv_pmos w=16u l=0.3u
XDACMHN dacmbn dacm_hi vrefn vss sg13_lv_nmos w=8u l=0.13u
XDACMLN dacmbn dacm_lob vrefp vdd sg13_lv_pmos w=16u l=0.13u
XDACMCNN dacmbn dacm_cm vcm vss sg13_lv_nmos w=8u l=0.3u
XDACMCPN dacmbn dacm_cmb vcm vdd sg13_lv_pmos w=16u l=0.3u
XDITH1HN dith1bn dith1_hi vrefn vss sg13_lv_nmos w=1u l=0.13u ; a fifteenth of the DAC switch for the same time constant
XDITH1LN dith1bn dith1_lob vrefp vdd sg13_lv_pmos w=2u l=0.13u
XDITH1CNN dith1bn dith1_cm vcm vss sg13_lv_nmos w=1u l=0.3u
XDITH1CPN dith1bn dith1_cmb vcm vdd sg13_lv_pmos w=2u l=0.3u
XDITH2HN dith2bn dith2_hi vrefn vss sg13_lv_nmos w=1u l=0.13u
XDITH2LN dith2bn dith2_lob vrefp vdd sg13_lv_pmos w=2u l=0.13u
XDITH2CNN dith2bn dith2_cm vcm vss sg13_lv_nmos w=1u l=0.3u
XDITH2CPN dith2bn dith2_cmb vcm vdd sg13_lv_pmos w=2u l=0.3u
XDITH3HN dith3bn dith3_hi vrefn vss sg13_lv_nmos w=1u l=0.13u
XDITH3LN dith3bn dith3_lob vrefp vdd sg13_lv_pmos w=2u l=0.13u
XDITH3CNN dith3bn dith3_cm vcm vss sg13_lv_nmos w=1u l=0.3u
XDITH3CPN dith3bn dith3_cmb vcm vdd sg13_lv_pmos w=2u l=0.3u

.ends
