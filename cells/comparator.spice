.subckt comparator inp inn clk outp outn vdd vss

* TAIL
XM0 tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; wide enough that the input pair sets the current

* INPUT PAIR
* NMOS at 0.3u rather than minimum length, because 0.13u devices reach 0.5 V threshold at ss cold.
XM1 xn inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4 ; 2.4 um2, 2.5 mV sigma per device
XM2 xp inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4 ; matches XM1

* REGENERATIVE LATCH
XM5 latn latp xn vss sg13_lv_nmos w=6u l=0.3u ng=2 ; 1.8 um2, its offset reaches the input at 1.7 V/V at tt
XM6 latp latn xp vss sg13_lv_nmos w=6u l=0.3u ng=2 ; matches XM5
XM7 latn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ; wider gave no faster regeneration at ss cold
XM8 latp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches XM7

* RESET
XM9 latn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge settles in well under 24 ns
XM10 latp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XM9
XM11 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clears xn so no decision is remembered
XM12 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; matches XM11

* OUTPUT BUFFERS
* Both outputs are low while clk is low and one rises with the decision, which holds until clk falls.
* Three small stages keep the load on both latch nodes equal whatever the outputs drive; a single
* inverter driving the decoder on one side only moved the thresholds by 1.8 mV per fF of difference.
* The first stage switches below mid-supply, so the common dip of both latch nodes before they part
* (to about 0.5 V at ss cold) does not reach the outputs.
XM13 bufp1 latn vdd vdd sg13_lv_pmos w=1u l=0.13u ; equal widths put the trip point below mid-supply
XM14 bufp1 latn vss vss sg13_lv_nmos w=1u l=0.13u ; equal widths put the trip point below mid-supply
XM15 bufp2 bufp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; fanout 3
XM16 bufp2 bufp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; fanout 3
XM17 outp bufp2 vdd vdd sg13_lv_pmos w=3u l=0.13u ; 10 fF decoder load
XM18 outp bufp2 vss vss sg13_lv_nmos w=1.5u l=0.13u ; 10 fF decoder load
XM19 bufn1 latp vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XM13
XM20 bufn1 latp vss vss sg13_lv_nmos w=1u l=0.13u ; matches XM14
XM21 bufn2 bufn1 vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XM15
XM22 bufn2 bufn1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; matches XM16
XM23 outn bufn2 vdd vdd sg13_lv_pmos w=3u l=0.13u ; matches XM17
XM24 outn bufn2 vss vss sg13_lv_nmos w=1.5u l=0.13u ; matches XM18

.ends
