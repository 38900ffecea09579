.subckt clockgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phih phic vdd vss

* INPUT BUFFER
XINAN clk_b clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small load on the 50 ohm source
XINAP clk_b clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; P/N 2 for equal edges
XINBN clk_buf clk_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives both phase gates
XINBP clk_buf clk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; P/N 2 for equal edges

* PHASE 1 GATE
* NOR of the clock and the phase 2 busy sense, high during phase 1
XP1GN1 p1_on clk_buf vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fast fall starts the sampling edge
XP1GN2 p1_on p2_busy vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches the clock input
XP1GP1 p1_stack clk_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; stacked pair, 2x single
XP1GP2 p1_on p2_busy p1_stack vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; stacked pair, 2x single

XP1AN p1_a p1_on vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; fanout 4 into three branches
XP1AP p1_a p1_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; P/N 2 for equal edges

* PHI1E AND PHI1EB DRIVERS
XE1N phi1e p1_a vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 150 fF in 150 ps at ss cold
XE1P phi1e p1_a vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; 150 fF in 150 ps at ss cold
XE2N p1e_twin p1_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; fanout 4
XE2P p1e_twin p1_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; fanout 4
XE3N phi1eb p1e_twin vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 100 fF in 150 ps at ss cold
XE3P phi1eb p1e_twin vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; 100 fF in 150 ps at ss cold

* PHI1 AND PHI1B DRIVERS
* Two extra stages behind phi1e so that phi1 always falls after the sampling edge
XD1N p1_d1 p1_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; one gate delay of sampling lead
XD1P p1_d1 p1_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; one gate delay of sampling lead
XD2N p1_d2 p1_d1 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; fanout 3 into the drivers
XD2P p1_d2 p1_d1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; fanout 3 into the drivers
X1N phi1 p1_d2 vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 300 fF in 150 ps at ss cold
X1P phi1 p1_d2 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; 300 fF in 150 ps at ss cold
XB1N p1b_pre p1_d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; fanout 4
XB1P p1b_pre p1_d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; fanout 4
XB2N phi1b p1b_pre vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 200 fF in 150 ps at ss cold
XB2P phi1b p1b_pre vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ; 200 fF in 150 ps at ss cold

* COMPARATOR HOLD AND CLOCK
* The hold phase starts once phi1b has turned the input switches off and ends on p1_a, two gates
* before phi1 can turn them on again. The comparators fire four gates into the hold phase, once their
* bottom plates have settled on vss: with two gates they began to decide while the plates were
* still moving apart, which moved both thresholds outwards by 5.7 mV at tt_1v20_27c.
XK1N1 holdb phi1b k_stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ; weak, delays the hold until the bootstrapped gates are down
XK1N2 k_stack p1_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches XK1N1
XK1P1 holdb phi1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; light load on phi1b
XK1P2 holdb p1_a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; fast rise ends the hold phase
XK2N phih holdb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; 40 fF of hold switches in 100 ps at ss cold
XK2P phih holdb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 40 fF of hold switches in 100 ps at ss cold
CKH phih vss 5f ; wire estimate
XK5N hold_d1 phih vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; delay, light load on phih
XK5P hold_d1 phih vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; delay, light load on phih
XK6N hold_d2 hold_d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; delay, fanout 3
XK6P hold_d2 hold_d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; delay, fanout 3
XK3N phic_pre hold_d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; fanout 3
XK3P phic_pre hold_d2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; fanout 3
XK4N phic phic_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 150 fF with the lift units in 150 ps at ss cold
XK4P phic phic_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; 150 fF with the lift units in 150 ps at ss cold
CK phic vss 5f ; wire estimate

* DECISION WAIT
* Phase 2 starts 0.85 ns after phic at ss cold, where the slowest decision of the thresholds bench's
* staircase ends 69 ps before phi2 rises, so that the plate switches close on a settled decision. The
* delay acts on the rise of phi2 only; the end of phase 2 is moved by clk_late below.
XW1N p2_w1 phic vss vss sg13_lv_nmos w=0.5u l=0.32u ng=1 ; long gate for delay
XW1P p2_w1 phic vdd vdd sg13_lv_pmos w=1u l=0.32u ng=1 ; long gate for delay
XW2N p2_w2 p2_w1 vss vss sg13_lv_nmos w=0.5u l=0.32u ng=1 ; long gate for delay
XW2P p2_w2 p2_w1 vdd vdd sg13_lv_pmos w=1u l=0.32u ng=1 ; long gate for delay
XW3N p2_w3 p2_w2 vss vss sg13_lv_nmos w=0.5u l=0.32u ng=1 ; long gate for delay
XW3P p2_w3 p2_w2 vdd vdd sg13_lv_pmos w=1u l=0.32u ng=1 ; long gate for delay
XW4N p2_enable p2_w3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; restores the edge for the phase 2 gate
XW4P p2_enable p2_w3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; restores the edge for the phase 2 gate

* PHASE 2 END
* clk_late follows CLK through a chain like the decision wait, so that phase 2 ends later by about as
* much as it starts later and keeps its length. Phase 1 gives up that time; it only has to track the
* input and reset the amplifier. clk_late rises well before the delayed phic at every corner, so
* phase 2 still starts on the decision wait.
XL1N clk_l1 clk_buf vss vss sg13_lv_nmos w=0.5u l=0.52u ng=1 ; long gate for delay
XL1P clk_l1 clk_buf vdd vdd sg13_lv_pmos w=1u l=0.52u ng=1 ; long gate for delay
XL2N clk_l2 clk_l1 vss vss sg13_lv_nmos w=0.5u l=0.52u ng=1 ; long gate for delay
XL2P clk_l2 clk_l1 vdd vdd sg13_lv_pmos w=1u l=0.52u ng=1 ; long gate for delay
XL3N clk_l3 clk_l2 vss vss sg13_lv_nmos w=0.5u l=0.52u ng=1 ; long gate for delay
XL3P clk_l3 clk_l2 vdd vdd sg13_lv_pmos w=1u l=0.52u ng=1 ; long gate for delay
XL4N clk_late clk_l3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; restores the edge for the phase 2 gate
XL4P clk_late clk_l3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; restores the edge for the phase 2 gate

* PHASE 2 GATE
* NAND of the late clock and the delayed phic, low during phase 2
XP2GN1 p2_onb clk_late p2_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair, 2x single
XP2GN2 p2_stack p2_enable vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair, 2x single
XP2GP1 p2_onb clk_late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; fast rise ends phase 2
XP2GP2 p2_onb p2_enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches the clock input

XP2AN p2_a p2_onb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; fanout 3
XP2AP p2_a p2_onb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ; fanout 3
XP2BN p2_b p2_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; fanout 4 into phi2e and the phi2 chain
XP2BP p2_b p2_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; fanout 4 into phi2e and the phi2 chain

* PHI2E DRIVER
XF1N phi2e p2_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 100 fF plus next stage in 150 ps
XF1P phi2e p2_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; 100 fF plus next stage in 150 ps

* PHI2 AND PHI2B DRIVERS
* Two extra stages behind phi2e so that the backend edge leads the plate switches
XG1N p2_d1 p2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; one gate delay of hand-over lead
XG1P p2_d1 p2_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; one gate delay of hand-over lead
XG2N p2_d2 p2_d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; fanout 4 into the drivers
XG2P p2_d2 p2_d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; fanout 4 into the drivers
X2N phi2 p2_d2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 400 fF in 150 ps at ss cold
X2P phi2 p2_d2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 ; 400 fF in 150 ps at ss cold
XC1N p2b_pre p2_d2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; fanout 4
XC1P p2b_pre p2_d2 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; fanout 4
XC2N phi2b p2b_pre vss vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 300 fF in 150 ps at ss cold
XC2P phi2b p2b_pre vdd vdd sg13_lv_pmos w=24u l=0.13u ng=8 ; 300 fF in 150 ps at ss cold

* PHASE 2 BUSY SENSE
* Taken from the loaded phi2b net and delayed, so phase 1 waits for the last phase 2 gate
XS1N p2_sense1 phi2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; light load on phi2b
XS1P p2_sense1 phi2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; P/N 2 for equal edges
XS2N p2_sense2 p2_sense1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; keeps phi2b off to phi1 on above 150 ps at ff
XS2P p2_sense2 p2_sense1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; keeps phi2b off to phi1 on above 150 ps at ff
XS3N p2_busy p2_sense2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; keeps phi2b off to phi1 on above 150 ps at ff
XS3P p2_busy p2_sense2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; keeps phi2b off to phi1 on above 150 ps at ff
CS p2_busy vss 5f ; wire estimate

.ends
