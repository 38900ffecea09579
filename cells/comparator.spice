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

* OUTPUT INVERTERS
* Both outputs are low while clk is low and one rises with the decision, which holds until clk falls.
* Equal widths put the trip point below mid-supply, so the common dip of both latch nodes before they
* part (to about 0.5 V at ss cold) does not flip either output.
XM13 outp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ; 10 fF decoder load
XM14 outp latn vss vss sg13_lv_nmos w=2u l=0.13u ; trip point below mid-supply
XM15 outn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches XM13, equal load on both latch nodes
XM16 outn latp vss vss sg13_lv_nmos w=2u l=0.13u ; matches XM14

.ends
