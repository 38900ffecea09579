* Stand-in sub-ADC with thresholds set by the parameters upper_threshold and lower_threshold, in volts
* of differential input. It decides while phic is high and returns both outputs to 0 while it is low.
.subckt subadc vinp vinn ginp ginn vrefp vrefn phi1b phi1eb phih phic dp dm vdd vss
Bup up vss v = (v(phic) > v(vdd) / 2 && v(vinp) - v(vinn) > upper_threshold) ? v(vdd) : 0
Blo lo vss v = (v(phic) > v(vdd) / 2 && v(vinp) - v(vinn) < lower_threshold) ? v(vdd) : 0
Rup up dp 1k
Rlo lo dm 1k
.ends
