.subckt subadc vinp vinn vrefp vrefn phic dp dm vdd vss

* THRESHOLD LADDERS
* Each comparator has its own ladder. With shared taps, the lower comparator (far from its
* own threshold when the input is near +150 mV) kicked the taps unequally and moved the
* upper threshold by 9 mV.
* Eight equal units in a 3-2-3 split put the taps at VCM plus and minus Vref/8.
XRU1 vrefp upper1 vss rppd w=1u l=30u b=0 ; 8 units near 63 kohm, 9.5 uA at tt
XRU2 upper1 upper2 vss rppd w=1u l=30u b=0 ; unit, wide for matching
XRU3 upper2 upper_high vss rppd w=1u l=30u b=0 ; unit
XRU4 upper_high upper4 vss rppd w=1u l=30u b=0 ; unit
XRU5 upper4 upper_low vss rppd w=1u l=30u b=0 ; unit
XRU6 upper_low upper6 vss rppd w=1u l=30u b=0 ; unit
XRU7 upper6 upper7 vss rppd w=1u l=30u b=0 ; unit
XRU8 upper7 vrefn vss rppd w=1u l=30u b=0 ; unit
XCU1 upper_high vss cap_cmim w=20u l=20u ; 0.6 pF, 9 ns time constant with the 15 kohm tap
XCU2 upper_low vss cap_cmim w=20u l=20u ; matches XCU1
CWU1 upper_high vss 5f ; wire estimate
CWU2 upper_low vss 5f ; wire estimate

XRL1 vrefp lower1 vss rppd w=1u l=30u b=0 ; same as upper ladder
XRL2 lower1 lower2 vss rppd w=1u l=30u b=0 ; unit
XRL3 lower2 lower_high vss rppd w=1u l=30u b=0 ; unit
XRL4 lower_high lower4 vss rppd w=1u l=30u b=0 ; unit
XRL5 lower4 lower_low vss rppd w=1u l=30u b=0 ; unit
XRL6 lower_low lower6 vss rppd w=1u l=30u b=0 ; unit
XRL7 lower6 lower7 vss rppd w=1u l=30u b=0 ; unit
XRL8 lower7 vrefn vss rppd w=1u l=30u b=0 ; unit
XCL1 lower_high vss cap_cmim w=20u l=20u ; matches XCU1
XCL2 lower_low vss cap_cmim w=20u l=20u ; matches XCU1
CWL1 lower_high vss 5f ; wire estimate
CWL2 lower_low vss 5f ; wire estimate

* COMPARATORS
Xupper vinp vinn upper_high upper_low phic dp dp_bar vdd vss comparator
Xlower vinp vinn lower_low lower_high phic dm_bar dm vdd vss comparator
CW1 phic vss 5f ; wire estimate

.ends
