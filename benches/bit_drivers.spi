* BIT DRIVERS
* Every dither bit follows bits_source, which the deck defines; s stays at 1.
XNB1 p1 bits_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB1 p1 bits_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNB2 p2 bits_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB2 p2 bits_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNB3 p3 bits_source 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPB3 p3 bits_source vlogic vlogic sg13_lv_pmos w=1u l=0.13u
XNBS s 0 0 0 sg13_lv_nmos w=0.5u l=0.13u
XPBS s 0 vlogic vlogic sg13_lv_pmos w=1u l=0.13u
