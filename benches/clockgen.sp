clockgen edge order bench

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk_src 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
RCLK clk_src clk 50

XDUT clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phih phic vdd vss clockgen

* SWITCH AND GATE LOADS
* phi1 carries the OTA's 0.3 um reset switches (about 0.2 pF of gate) on top of the switch drives.
CL1 phi1 0 500f
CL1B phi1b 0 240f
CL1E phi1e 0 170f
CL1EB phi1eb 0 100f
CL2 phi2 0 445f
CL2B phi2b 0 345f
CL2E phi2e 0 100f
CLH phih 0 40f
CLC phic 0 150f

* INPUT SWITCH GATE
* One bootstrap with the array's input switch and two comparator switches, at the top of the input
* range, where its gate has the farthest to fall before the switch is off.
VIN vin 0 0.85
XBOOST vin ginp phi1 phi1b vdd vss bootstrap
XSW vin ginp cx vss sg13_lv_nmos w=20u l=0.13u
XCX cx vss cap_cmim w=31u l=31u
XSU vin ginp cu vss sg13_lv_nmos w=1u l=0.13u
XSL vin ginp cl vss sg13_lv_nmos w=1u l=0.13u
CU cu vss 100f
CL cl vss 100f

.option method=gear reltol=1e-4

* The loop through both phase gates acts as a latch while gmin stepping holds CLK
* near mid-supply, and the OP then fails at ss_1v08_m40c. Starting it in phase 1 avoids that.
.nodeset v(xdut.p1_on)={vdd} v(xdut.clk_late)=0 v(xdut.p2_onb)={vdd}

.control
set noaskquit
tran 50p 160n

* EDGE TIMES IN THE SECOND PERIOD
* Vectors are filled element by element: compose reads '... 82.7 -84.5 ...' as a subtraction.
* Every time starts at -1 because a failed meas leaves the vector as it was.
let half = v(vdd)[0]/2
let t1e_fall = -1
let t1_fall = -1
let tc_rise = -1
let t2e_rise = -1
let t2_rise = -1
let t2e_fall = -1
let t2_fall = -1
let t1_rise = -1
let t1e_rise = -1
let tc_fall = -1
let t1eb_rise = -1
let tg_off = -1
let th_rise = -1
let th_fall = -1
meas tran t1e_fall when v(phi1e)=half fall=1 td=50n > /dev/null
meas tran t1_fall when v(phi1)=half fall=1 td=50n > /dev/null
meas tran tc_rise when v(phic)=half rise=1 td=50n > /dev/null
meas tran t2e_rise when v(phi2e)=half rise=1 td=50n > /dev/null
meas tran t2_rise when v(phi2)=half rise=1 td=50n > /dev/null
meas tran t2e_fall when v(phi2e)=half fall=1 td=50n > /dev/null
meas tran t2_fall when v(phi2)=half fall=1 td=50n > /dev/null
meas tran t1_rise when v(phi1)=half rise=1 td=50n > /dev/null
meas tran t1e_rise when v(phi1e)=half rise=1 td=50n > /dev/null
meas tran tc_fall when v(phic)=half fall=1 td=50n > /dev/null
meas tran t1eb_rise when v(phi1eb)=half rise=1 td=50n > /dev/null
meas tran tg_off when v(ginp)=v(vin) fall=1 td=50n > /dev/null
meas tran th_rise when v(phih)=half rise=1 td=50n > /dev/null
meas tran th_fall when v(phih)=half fall=1 td=50n > /dev/null

let edges = unitvec(14)
let edges[0] = t1e_fall
let edges[1] = t1_fall
let edges[2] = tc_rise
let edges[3] = t2e_rise
let edges[4] = t2_rise
let edges[5] = t2e_fall
let edges[6] = t2_fall
let edges[7] = t1_rise
let edges[8] = t1e_rise
let edges[9] = tc_fall
let edges[10] = t1eb_rise
let edges[11] = tg_off
let edges[12] = th_rise
let edges[13] = th_fall
if vecmin(edges) < 0
  echo clockgen bench failed: an edge in the second period was not found
  quit 1
end

* FIGURES
let sample_lead_ps = (t1_fall - t1e_fall)*1e12
let compare_sample_ps = (tg_off - t1eb_rise)*1e12
let hold_lead_ps = (th_rise - tg_off)*1e12
let compare_delay_ps = (tc_rise - th_rise)*1e12
let hold_release_ps = (t1_rise - th_fall)*1e12
let decide_window_ps = (t2_rise - tc_rise)*1e12
let phase2_starts = unitvec(2)
let phase2_starts[0] = t2_rise
let phase2_starts[1] = t2e_rise
let phase1_ends = unitvec(2)
let phase1_ends[0] = t1_fall
let phase1_ends[1] = t1e_fall
let nonoverlap12_ps = (vecmin(phase2_starts) - vecmax(phase1_ends))*1e12
let handover_lead_ps = (t2_fall - t2e_fall)*1e12
let phase1_starts = unitvec(2)
let phase1_starts[0] = t1_rise
let phase1_starts[1] = t1e_rise
let nonoverlap21_ps = (vecmin(phase1_starts) - t2_fall)*1e12
let compare_reset_ps = (tc_fall - t2_fall)*1e12
let phase2_ns = (t2_fall - t2_rise)*1e9
let margins = unitvec(9)
let margins[0] = sample_lead_ps
let margins[1] = compare_delay_ps
let margins[2] = nonoverlap12_ps
let margins[3] = handover_lead_ps
let margins[4] = nonoverlap21_ps
let margins[5] = compare_reset_ps
let margins[6] = compare_sample_ps
let margins[7] = hold_lead_ps
let margins[8] = hold_release_ps
let order_margin_ps = vecmin(margins)
echo sample_lead_ps = $&sample_lead_ps
echo compare_sample_ps = $&compare_sample_ps
echo hold_lead_ps = $&hold_lead_ps
echo compare_delay_ps = $&compare_delay_ps
echo hold_release_ps = $&hold_release_ps
echo decide_window_ps = $&decide_window_ps
echo nonoverlap12_ps = $&nonoverlap12_ps
echo handover_lead_ps = $&handover_lead_ps
echo nonoverlap21_ps = $&nonoverlap21_ps
echo compare_reset_ps = $&compare_reset_ps
echo phase2_ns = $&phase2_ns
echo order_margin_ps = $&order_margin_ps
quit 0
.endc

.end
