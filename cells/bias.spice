.subckt bias ibias vcmo vcmi vbp vbn vcasn vcasp vdd vss

* REFERENCE BRANCH
* The bench current drives a self-biased cascode, so vbn and the local
* cascode gate (the ibias node itself) exist as soon as ibias flows.
XRref ibias vbn vss rppd w=0.5u l=19u b=0  ; 10k, 0.2 V of drain headroom for XMref
XMrefc vbn ibias refmid vss sg13_lv_nmos w=6u l=0.5u ng=3  ; 3.3 uA/um like the OTA cascodes
XMref refmid vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; density of the OTA loads, 5 uA/um

* PMOS GATE LINE
XMpmir pmid vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4  ; 40 uA
XMpmirc vbp ibias pmid vss sg13_lv_nmos w=12u l=0.5u ng=6
XMpdio vbp vbp vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2  ; 2 uA/um, as the OTA tail and output sources

* NMOS CASCODE GATE LINE
* Copy of the reference branch fed from vbp, so the OTA load drains sit
* at the same Vds as XMref.
XMcsrc vcasn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1  ; 20 uA
XRcas vcasn casb vss rppd w=0.5u l=19u b=0
XMcasc casb vcasn casmid vss sg13_lv_nmos w=6u l=0.5u ng=3
XMcasl casmid casb vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* INPUT COMMON MODE AND PMOS CASCODE GATE
* XRtail stands for the tail drop and XMrep for one input device at the
* same current density, so vcmi = vdd - Vsd(tail) - Vsg(pair) over corners.
XRtail vdd reptail vss rppd w=0.5u l=38u b=0  ; 20k, tail Vsd about 0.4 V at tt
XMrep vcmi vcmi reptail reptail sg13_lv_pmos w=20u l=0.2u ng=2  ; 1 uA/um like the pair
XRcmi vcmi vcasp vss rppd w=0.5u l=21u b=0  ; vcasp 0.23 V below vcmi
XRcasp vcasp vss vss rppd w=0.5u l=12.5u b=0
XCcmi vcmi vss cap_cmim w=20u l=20u  ; 0.6 pF decoupling
XCcasp vcasp vss cap_cmim w=20u l=20u

* OUTPUT COMMON MODE
XRcmt vdd vcmo vss rppd w=0.5u l=57u b=0  ; 30k, 20 uA at 1.2 V
XRcmb vcmo vss vss rppd w=0.5u l=57u b=0
XCcmo vcmo vss cap_cmim w=36u l=36u  ; 2 pF, holds vcmo against the refresh charge

.ends bias
