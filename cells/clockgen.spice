.subckt clockgen clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phic vdd vss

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

* COMPARATOR CLOCK
* Taken from the loaded phi1b net, so phic cannot rise before both phi1 switch gates are off
XK1N p1_done phi1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; light load on phi1b
XK1P p1_done phi1b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; P/N 2 for equal edges
XK2N phic p1_done vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; 60 fF plus gate in 150 ps
XK2P phic p1_done vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; 60 fF plus gate in 150 ps
CK phic vss 5f ; wire estimate

* PHASE 2 GATE
* NAND of the clock and phic, low during phase 2
XP2GN1 p2_onb clk_buf p2_stack vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair, 2x single
XP2GN2 p2_stack phic vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; stacked pair, 2x single
XP2GP1 p2_onb clk_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; fast rise starts the hand-over
XP2GP2 p2_onb phic vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches the clock input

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
