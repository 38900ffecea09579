subadc threshold search
.include cells/subadc.spice

.option method=gear reltol=1e-4 noinit
.param vdiff=0.15

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_source 0 0.9
RREFP refp_source vrefp 50
CREFP vrefp 0 100p
VREFN refn_source 0 0.3
RREFN refn_source vrefn 50
CREFN vrefn 0 100p

* INPUT
VINP inp_source 0 {0.6 + vdiff/2}
VINN inn_source 0 {0.6 - vdiff/2}
RINP inp_source vinp 100
RINN inn_source vinn 100

* CLOCKS
* CLK rises at 4.5 ns and every 50 ns after, so the third decision is taken near 105 ns and held
* until phase 1 starts again after 129 ns.
VCLK clock_source 0 pulse(0 {vdd} 4.5n 100p 100p 24.9n 50n)
RCLK clock_source clk 50
.nodeset v(xclock.p1_on)={vdd} v(xclock.clk_late)=0 v(xclock.p2_onb)={vdd}
Xclock clk phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phih phic vdd 0 clockgen
CL1 phi1 0 300f
CL1B phi1b 0 200f
CL1E phi1e 0 150f
CL1EB phi1eb 0 100f
CL2 phi2 0 400f
CL2B phi2b 0 300f
CL2E phi2e 0 100f

* INPUT SWITCHES
* The bootstraps carry the array's input switches and Cx besides the comparator switches.
Xboostp vinp ginp phi1 phi1b vdd 0 bootstrap
Xboostn vinn ginn phi1 phi1b vdd 0 bootstrap
XSINP vinp ginp cxbp 0 sg13_lv_nmos w=20u l=0.13u
XSINN vinn ginn cxbn 0 sg13_lv_nmos w=20u l=0.13u
XCXP cxbp 0 cap_cmim w=31u l=31u
XCXN cxbn 0 cap_cmim w=31u l=31u

* DEVICE UNDER TEST
XDUT vinp vinn ginp ginn vrefp vrefn phi1b phi1eb phih phic dp dm vdd 0 subadc
CDP dp 0 10f
CDM dm 0 10f

.control
let failed = 0
let thresholds = vector(2)
let side = 0
let half = 0
let lowest = 0
let highest = 0

* BISECTION
* Nine steps over 200 mV leave 0.4 mV, far inside the 50 mV row.
* Each step runs three cycles and reads the third decision from 10 ns after phic rises.
* Old plots are destroyed and the output levels preset to impossible values before each
* step, to keep a transient that never started from reusing the previous result.
while side < 2
  if side = 0
    let low = 0.05
    let high = 0.25
  else
    let low = -0.25
    let high = -0.05
  end
  let step = 0
  while step < 9
    let middle = (low + high) / 2
    alterparam vdiff = $&middle
    reset
    destroy all
    let lowest = -1
    let highest = 10
    tran 0.5n 125n
    let half = v(vdd)[0] / 2
    let window = time ge 115n
    if time[length(time) - 1] < 124.9n
      let failed = 1
    end
    if side = 0
      let lowest = vecmin(v(dp) + 10 * (1 - window))
      let highest = vecmax(v(dp) * window)
    else
      let lowest = vecmin(v(dm) + 10 * (1 - window))
      let highest = vecmax(v(dm) * window)
    end
    if highest < half * 0.5
      let decision = 0
    else
      if lowest > half * 1.5
        let decision = 1
      else
        let failed = 1
        let decision = 0
      end
    end
    if side = 0
      if decision = 1
        let high = middle
      else
        let low = middle
      end
    else
      if decision = 1
        let low = middle
      else
        let high = middle
      end
    end
    let step = step + 1
  end
  let thresholds[side] = (low + high) / 2
  let side = side + 1
end

* REPORT
if failed = 0
  let upper_error = 1000 * (thresholds[0] - 0.15)
  let lower_error = 1000 * (thresholds[1] + 0.15)
  echo "upper_error_mv = $&upper_error"
  echo "lower_error_mv = $&lower_error"
  quit 0
else
  echo "subadc bench failed: a transient did not finish or a decision was not a logic level"
  quit 1
end
.endc

.end
