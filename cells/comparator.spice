.subckt comparator inp inn refp refn clk outp outn vdd vss

* TAIL
XM0 tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; wide enough that the input pairs set the current

* INPUT AND THRESHOLD PAIRS
* NMOS at 0.3u rather than minimum length, because 0.13u devices reach 0.5 V threshold at ss cold.
XM1 xn inp tail vss sg13_lv_nmos w=8u l=0.3u ng=4 ; 2.4 um2, 2.5 mV sigma per device
XM2 xp inn tail vss sg13_lv_nmos w=8u l=0.3u ng=4 ; matches XM1
XM3 xn refn tail vss sg13_lv_nmos w=8u l=0.3u ng=4 ; equal to XM1 so the trip point is refp - refn
XM4 xp refp tail vss sg13_lv_nmos w=8u l=0.3u ng=4 ; matches XM3

* REGENERATIVE LATCH
XM5 latn latp xn vss sg13_lv_nmos w=3u l=0.2u ; offset referred to input at 0.6 V/V, 0.2u for lower threshold
XM6 latp latn xp vss sg13_lv_nmos w=3u l=0.2u ; matches XM5
XM7 latn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ; offset referred to input at 0.13 V/V
XM8 latp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches XM7

* RESET
XM9 latn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; precharge settles in well under 24 ns
XM10 latp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XM9
XM11 xn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; clears xn so no decision is remembered
XM12 xp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; matches XM11

* SR LATCH
XM13 outp latn vdd vdd sg13_lv_pmos w=2u l=0.13u ; sets outp into 10 fF decoder load
XM14 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ; hold only
XM15 outp outn setn vss sg13_lv_nmos w=2u l=0.13u ; late input next to the output
XM16 setn latn vss vss sg13_lv_nmos w=2u l=0.13u ; pull-down stack for the 10 fF load
XM17 outn latp vdd vdd sg13_lv_pmos w=2u l=0.13u ; matches XM13
XM18 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ; hold only
XM19 outn outp resetn vss sg13_lv_nmos w=2u l=0.13u ; matches XM15
XM20 resetn latp vss vss sg13_lv_nmos w=2u l=0.13u ; matches XM16

.ends
