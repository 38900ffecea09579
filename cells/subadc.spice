.subckt subadc vinp vinn ginp ginn vrefp vrefn phi1b phi1eb phih phic dp dm vdd vss

* Each comparator decides on its own capacitors. Their top plates are released by phi1eb, one gate
* after the array samples, and their bottom plates are then taken from the input to vss, so nothing
* that moves the array's plates reaches the comparator gates and the kickback stays on these plates.
* A reference unit stepping from VREFP to VREFN against four input units sets the threshold to
* Vref/4, with both gates at the same voltage when the input sits on it.
* The lift units step with phic and raise both gates by about vdd/7. Without them the pair would start
* near 0.6 V at ss cold, where it barely conducts.

* UPPER COMPARATOR, +VREF/4
XCUP1 upper_topp upper_inp cap_cmim w=4u l=4u ; 25 fF unit, kT/C 0.2 mV on the 100 fF input
XCUP2 upper_topp upper_inp cap_cmim w=4u l=4u ; unit
XCUP3 upper_topp upper_inp cap_cmim w=4u l=4u ; unit
XCUP4 upper_topp upper_inp cap_cmim w=4u l=4u ; unit
XCUPR upper_topp upper_fix cap_cmim w=4u l=4u ; fixed, gives both gates the same capacitance
XCUPL upper_topp phic cap_cmim w=4u l=4u ; lift unit
XCUN1 upper_topn upper_inn cap_cmim w=4u l=4u ; unit
XCUN2 upper_topn upper_inn cap_cmim w=4u l=4u ; unit
XCUN3 upper_topn upper_inn cap_cmim w=4u l=4u ; unit
XCUN4 upper_topn upper_inn cap_cmim w=4u l=4u ; unit
XCUNR upper_topn upper_ref cap_cmim w=4u l=4u ; reference unit
XCUNL upper_topn phic cap_cmim w=4u l=4u ; lift unit

XTUP upper_topp phi1eb vdd vdd sg13_lv_pmos w=1u l=0.13u ; resets 150 fF to vdd within phase 1
XTUN upper_topn phi1eb vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XTUP
XIUP upper_inp ginp vinp vss sg13_lv_nmos w=1u l=0.13u ; tracks within 0.2 ns with the bootstrapped gate
XIUN upper_inn ginn vinn vss sg13_lv_nmos w=1u l=0.13u ; matches XIUP
XHUP upper_inp phih vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; full vdd of gate drive, settles in 150 ps at ss cold
XHUN upper_inn phih vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches XHUP

* The reference unit's driver is an inverter between VREFP and VREFN on phi1b, so it swings while the
* input switches are still turning off and has settled when phih arrives. The fixed unit on the other
* side sits on VREFN through a copy of that driver held on, because the lift edge kicks both bottom
* plates while the comparator decides; with the fixed unit tied straight to VREFN the thresholds moved
* out by 7 mV at tt_1v20_27c.
XRUP upper_ref phi1b vrefp vdd sg13_lv_pmos w=1u l=0.13u ; holds VREFP through phase 1
XRUN upper_ref phi1b vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 0.6 V into 25 fF in 300 ps at ss cold
XFUP upper_fix vdd vrefp vdd sg13_lv_pmos w=1u l=0.13u ; off, matches XRUP
XFUN upper_fix vdd vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; on, matches XRUN

CWUTP upper_topp vss 3f ; wire estimate
CWUTN upper_topn vss 3f ; wire estimate
CWUIP upper_inp vss 3f ; wire estimate
CWUIN upper_inn vss 3f ; wire estimate
CWUR upper_ref vss 2f ; wire estimate
CWUF upper_fix vss 2f ; wire estimate

Xupper upper_topn upper_topp phic dp upper_below vdd vss comparator

* LOWER COMPARATOR, -VREF/4
* The mirror image of the upper one, with the reference unit on the other side.
XCLP1 lower_topp lower_inp cap_cmim w=4u l=4u ; unit
XCLP2 lower_topp lower_inp cap_cmim w=4u l=4u ; unit
XCLP3 lower_topp lower_inp cap_cmim w=4u l=4u ; unit
XCLP4 lower_topp lower_inp cap_cmim w=4u l=4u ; unit
XCLPR lower_topp lower_ref cap_cmim w=4u l=4u ; reference unit
XCLPL lower_topp phic cap_cmim w=4u l=4u ; lift unit
XCLN1 lower_topn lower_inn cap_cmim w=4u l=4u ; unit
XCLN2 lower_topn lower_inn cap_cmim w=4u l=4u ; unit
XCLN3 lower_topn lower_inn cap_cmim w=4u l=4u ; unit
XCLN4 lower_topn lower_inn cap_cmim w=4u l=4u ; unit
XCLNR lower_topn lower_fix cap_cmim w=4u l=4u ; fixed
XCLNL lower_topn phic cap_cmim w=4u l=4u ; lift unit

XTLP lower_topp phi1eb vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XTUP
XTLN lower_topn phi1eb vdd vdd sg13_lv_pmos w=1u l=0.13u ; matches XTUP
XILP lower_inp ginp vinp vss sg13_lv_nmos w=1u l=0.13u ; matches XIUP
XILN lower_inn ginn vinn vss sg13_lv_nmos w=1u l=0.13u ; matches XIUP
XHLP lower_inp phih vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches XHUP
XHLN lower_inn phih vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches XHUP
XRLP lower_ref phi1b vrefp vdd sg13_lv_pmos w=1u l=0.13u ; matches XRUP
XRLN lower_ref phi1b vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches XRUN
XFLP lower_fix vdd vrefp vdd sg13_lv_pmos w=1u l=0.13u ; matches XFUP
XFLN lower_fix vdd vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches XFUN

CWLTP lower_topp vss 3f ; wire estimate
CWLTN lower_topn vss 3f ; wire estimate
CWLIP lower_inp vss 3f ; wire estimate
CWLIN lower_inn vss 3f ; wire estimate
CWLR lower_ref vss 2f ; wire estimate
CWLF lower_fix vss 2f ; wire estimate

Xlower lower_topp lower_topn phic dm lower_above vdd vss comparator

* CLOCK WIRES
CWPH phih vss 5f ; wire estimate
CWPC phic vss 5f ; wire estimate
CWPE phi1eb vss 5f ; wire estimate
CWPB phi1b vss 5f ; wire estimate

.ends
