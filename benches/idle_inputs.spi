* IDLE INPUT AND FIXED BITS
Vinp inp_source 0 0.6
Rinp inp_source vinp 25
Vinn inn_source 0 0.6
Rinn inn_source vinn 25
XNB1 p1 0 vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNB2 p2 vlogic 0 0 sg13_lv_nmos w=0.5u l=0.13u
XNB3 p3 0 vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNBS s 0 vlogic vlogic sg13_lv_pmos w=1u l=0.13u
