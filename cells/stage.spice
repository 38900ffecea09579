.subckt stage vinp vinn outp outn vrefp vrefn vcm ibias clk p1 p2 p3 s dp dm ph2 vdd vss

* CLOCKS
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b ph2 phih phic vdd vss clockgen

* BIAS AND AMPLIFIER
* M+ goes to the inverting input, so Cf from M+ to outp closes a negative loop.
Xbias ibias vcmo vcmi vbp vbn vcasn vcasp vdd vss bias
Xota mn mp outp outn outp outn cmfb vcmo vcmi vbp vbn vcasn vcasp phi1 phi1b phi1e phi2 phi2b vdd vdd vss ota

* SUB-ADC
* The comparators sample the input beside the array, through their own switches on its bootstrapped gates.
Xsubadc vinp vinn ginp ginn vrefp vrefn phi1b phi1eb phih phic dp dm vdd vss subadc

* SWITCH DRIVES
Xdecoder dp dm s p1 p2 p3 phi1e phi1eb phi2
+ dacp_hi dacp_hib dacp_lo dacp_lob dacp_cm dacp_cmb dacm_hi dacm_hib dacm_lo dacm_lob dacm_cm dacm_cmb
+ dith1_hi dith1_hib dith1_lo dith1_lob dith2_hi dith2_hib dith2_lo dith2_lob dith3_hi dith3_hib dith3_lo dith3_lob
+ vdd vss decoder
Xboostp vinp ginp phi1 phi1b vdd vss bootstrap
Xboostn vinn ginn phi1 phi1b vdd vss bootstrap
* One bootstrap serves both Cx plate-b switches to VCM, since both have their source on vcm.
Xboostcm vcm gcm phi2 phi2b vdd vss bootstrap

* CAPACITORS AND SWITCHES
* The dither plates return to VCM on phi1 itself.
Xarray mp mn outp outn vinp vinn vcm vcmi vrefp vrefn phi1e ginp ginn gcm gcm
+ dacp_hi dacp_hib dacp_lo dacp_lob dacp_cm dacp_cmb dacm_hi dacm_hib dacm_lo dacm_lob dacm_cm dacm_cmb
+ dith1_hi dith1_hib dith1_lo dith1_lob phi1 phi1b dith2_hi dith2_hib dith2_lo dith2_lob phi1 phi1b
+ dith3_hi dith3_hib dith3_lo dith3_lob phi1 phi1b cxbp cxbn vdd vss array
.ends
