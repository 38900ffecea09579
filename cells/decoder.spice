* GATES
.subckt decoder_inverter a y vdd vss
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; P/N 2 for equal edges
.ends

.subckt decoder_buffer a y vdd vss
XN y a vss vss sg13_lv_nmos w=2u l=0.13u
XP y a vdd vdd sg13_lv_pmos w=4u l=0.13u ; 16u reference switch gate in 100 ps
.ends

.subckt decoder_nand2 a b y vdd vss
XNA mid a vss vss sg13_lv_nmos w=1u l=0.13u ; twice the unit for the stack
XNB y b mid vss sg13_lv_nmos w=1u l=0.13u
XPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt decoder_nand3 a b c y vdd vss
XNA low a vss vss sg13_lv_nmos w=1.5u l=0.13u ; three times the unit for the stack
XNB mid b low vss sg13_lv_nmos w=1.5u l=0.13u
XNC y c mid vss sg13_lv_nmos w=1.5u l=0.13u
XPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt decoder_nor2 a b y vdd vss
XPA mid a vdd vdd sg13_lv_pmos w=8u l=0.13u ; drives the hi and lo buffers and the VCM NOR
XPB y b mid vdd sg13_lv_pmos w=8u l=0.13u
XNA y a vss vss sg13_lv_nmos w=2u l=0.13u
XNB y b vss vss sg13_lv_nmos w=2u l=0.13u
.ends

.subckt decoder_nor3 a b c y vdd vss
XPA high a vdd vdd sg13_lv_pmos w=12u l=0.13u ; 8u/0.3u VCM switch gates in 150 ps
XPB mid b high vdd sg13_lv_pmos w=12u l=0.13u
XPC y c mid vdd sg13_lv_pmos w=12u l=0.13u
XNA y a vss vss sg13_lv_nmos w=2u l=0.13u
XNB y b vss vss sg13_lv_nmos w=2u l=0.13u
XNC y c vss vss sg13_lv_nmos w=2u l=0.13u
.ends

* LATCH
* Transparent while clk is high. The keeper is a weak transmission gate.
.subckt decoder_latch d q qb clk clkb vdd vss
XNI x clk d vss sg13_lv_nmos w=0.5u l=0.13u
XPI x clkb d vdd sg13_lv_pmos w=1u l=0.13u
Xback x qb vdd vss decoder_inverter
Xout qb q vdd vss decoder_inverter
XNF x clkb q vss sg13_lv_nmos w=0.3u l=0.13u ; weak, the input gate overrides it
XPF x clk q vdd sg13_lv_pmos w=0.3u l=0.13u
.ends

* DAC DRIVE
* VCM opens before hi or lo closes, and closes only after both have opened: the cm NOR
* waits for hi and lo to fall, and each of hi and lo waits for cm to fall.
.subckt decoder_dac phi2 dp dm select hi hib lo lob cm cmb vdd vss
Xhigh phi2 dp select high_b vdd vss decoder_nand3
Xlow phi2 dm select low_b vdd vss decoder_nand3
Xany high_b low_b any vdd vss decoder_nand2
Xhi high_b cm hi vdd vss decoder_nor2
Xlo low_b cm lo vdd vss decoder_nor2
Xcm hi lo any cm vdd vss decoder_nor3
Xhib hi hib vdd vss decoder_buffer
Xlob lo lob vdd vss decoder_buffer
Xcmb cm cmb vdd vss decoder_buffer
.ends

* DITHER DRIVE
* The dither plates return to VCM on phi1 itself, so the clock's non-overlap is their
* break-before-make.
.subckt decoder_dither phi2 bit bitb hi hib lo lob vdd vss
Xhigh phi2 bitb hib vdd vss decoder_nand2
Xhi hib hi vdd vss decoder_inverter
Xlow phi2 bit lob vdd vss decoder_nand2
Xlo lob lo vdd vss decoder_inverter
.ends

.subckt decoder dp dm s p1 p2 p3 phi1e phi1eb phi2
+ dacp_hi dacp_hib dacp_lo dacp_lob dacp_cm dacp_cmb dacm_hi dacm_hib dacm_lo dacm_lob dacm_cm dacm_cmb
+ dith1_hi dith1_hib dith1_lo dith1_lob dith2_hi dith2_hib dith2_lo dith2_lob dith3_hi dith3_hib dith3_lo dith3_lob
+ vdd vss

* LATCHES
* Transparent while phi1e is high, so phi2 applies the bits present at the sampling edge.
Xs s s_l s_lb phi1e phi1eb vdd vss decoder_latch
Xp1 p1 p1_l p1_lb phi1e phi1eb vdd vss decoder_latch
Xp2 p2 p2_l p2_lb phi1e phi1eb vdd vss decoder_latch
Xp3 p3 p3_l p3_lb phi1e phi1eb vdd vss decoder_latch

* DAC DRIVES
* CD+ serves when s = 1 and CD- when s = 0. q = +1 (dp high) takes the positive plate to VREFP.
Xdacp phi2 dp dm s_l dacp_hi dacp_hib dacp_lo dacp_lob dacp_cm dacp_cmb vdd vss decoder_dac
Xdacm phi2 dp dm s_lb dacm_hi dacm_hib dacm_lo dacm_lob dacm_cm dacm_cmb vdd vss decoder_dac

* DITHER DRIVES
* p = 1 takes the positive dither plate to VREFN, which puts +Vref/15 at the output.
Xdith1 phi2 p1_l p1_lb dith1_hi dith1_hib dith1_lo dith1_lob vdd vss decoder_dither
Xdith2 phi2 p2_l p2_lb dith2_hi dith2_hib dith2_lo dith2_lob vdd vss decoder_dither
Xdith3 phi2 p3_l p3_lb dith3_hi dith3_hib dith3_lo dith3_lob vdd vss decoder_dither
.ends
