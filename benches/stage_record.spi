* WHOLE-STAGE SINE RECORD
* The deck sets conversions and warmup before including this.
.param fin=1.9e6 amplitude=0.44563
.param thigh=25n tlow=25n tramp=1n powered=1 treset=100n
.csparam tstop={25n + (warmup + conversions + 1) * 50n} first={25n + warmup * 50n} last={25n + (warmup + conversions) * 50n} supply={vdd}
.include benches/stage_parts.spi
.include benches/dither_logic.spi

* INPUT SINE
Vinp inp_source 0 sin(0.6 {amplitude / 2} {fin})
Rinp inp_source vinp 25
Vinn inn_source 0 sin(0.6 {-amplitude / 2} {fin})
Rinn inn_source vinn 25

.include cells/subadc.spice
.include cells/stage.spice
* reltol 2e-3 moved no held residue by more than 0.03 mV against 1e-3 (8 conversions at three
* corners) and saves a fifth of the CPU time. KLU leaves the residues within 1 uV and saves about
* 8%. The d_cosim link makes ngspice lower trtol from 7 to 1; raising it again (set xtrtol=2 to 7)
* moved the next stage's held sample by 0.03 to 0.3 mV, so it stays at 1.
.option method=gear reltol=2e-3 klu
.save v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) v(nextp) v(nextn) v(sump) v(sumn) i(vdd) i(vrefp) i(vrefn) i(vcm)

.control
tran 2n $&tstop
meas tran idd avg i(vdd) from=$&first to=$&last
meas tran irefp avg i(vrefp) from=$&first to=$&last
meas tran irefn avg i(vrefn) from=$&first to=$&last
meas tran icm avg i(vcm) from=$&first to=$&last
let power = -1000 * (supply * idd + 0.9 * irefp + 0.3 * irefn + 0.6 * icm)
echo "power_mw = $&power"
set wr_singlescale
set wr_vecnames
* what the next stage keeps: the voltage across its capacitors
let held = v(nextp) - v(sump) - v(nextn) + v(sumn)
wrdata stage.txt v(clk) v(dp) v(dm) v(p1) v(p2) v(p3) v(s) v(ph2) held
.endc
.end
