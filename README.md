# bazmdac

bazmdac is the first residue stage of a 12-bit, 20 MS/s pipelined ADC on IHP SG13G2, built with sg13_lv devices for 1.08 to 1.32 V and -40 to 95 C. It samples a 1 Vpp differential input, resolves 1.5 bits with two StrongARM comparators and amplifies the residue by two in a fixed-feedback switched-capacitor MDAC. Two equal DAC capacitors both stay on the summing node, and a pseudo-random bit s picks the one that serves a nonzero decision, while three dither capacitors inject Vref/15 each. A start-up calibration logic measures the stage gain, the DAC mismatch and the first delayed dither taps by correlating the backend codes with these bits, and corrects the codes (doc/calibration.md).

```
            phi1: track                            phi2: amplify
 vinp/vinn --[bootstrap sw, gate ginp/ginn]--+--Cx 30Cu--+--M--[OTA]--+-- outp/outn --> next stage, ph2 fall
                     |                       |           |  \__Cf 15Cu_|
                     |                       |           +--CD+ 15Cu--[VREFP|VREFN|VCM]
                     |                       |           +--CD- 15Cu--[VREFP|VREFN|VCM]
                     |                       |           +--3 x Cp 1Cu-[VREFP|VREFN|VCM]
                     |                       |           +--clamp to VCMI, short across M on phi1e
                     |                       Cx plate b to VCM on phi2
   [sub-ADC: 2 comparators on their own 25 fF units, thresholds +-Vref/4, hold phih, clock phic]
        --dp,dm--> [decoder: latches s, p on phi1e; plate drives]     s, p1..p3 <-- LFSR (logic)
 clk --> [clock generator: phi1, phi1e, phi2, ph2 (early phi2), phih, phic]
 ibias --> [bias: cascode mirrors, VCMO, VCMI replica]
```

Per side, Cx = 30 Cu, Cf = 15 Cu, CD+ = CD- = 15 Cu and three Cp = 1 Cu, with Cu = 60 fF of cap_cmim (6.3 um square), so 78 units sit on each summing node. In phase 1 the OTA's outputs and its first-stage outputs are shorted pairwise and the summing nodes are shorted across, so phase 2 starts at VCMO. The transfer, in differential volts, is

    out = 2 vin - q (1 + delta s) Vref + (Vref / 15) (p1 + p2 + p3)

with Vref = 0.6 V (VREFP 0.9 V, VREFN 0.3 V), q = dp - dm, and thresholds at plus and minus Vref/4. In the transfer p and s take the values +1 and -1: a logic 1 on a dither bit puts +Vref/15 at the output and a logic 0 puts -Vref/15, and a logic 1 on s (s = +1) selects CD+ while a 0 (s = -1) selects CD-.

## Results

The figures come from ngspice and, for the rows marked model, from the real-number model in Verilator with its parameters taken from block benches at the same corner and sample. The stage benches and the model's block benches simulate the capacitor array and its switches extracted from the layout (layout/array.tcl, capacitances only) and the rest of the stage (OTA, bias, sub-ADC, clock generator, decoder, bootstraps) as hand-written schematic with wire estimates; this view is called extracted array below. The small-signal benches (ota, loop, noise) simulate the phase-2 network alone in the same view: bias, OTA, array, bootstraps and the next stage's input network, with the phase and plate lines driven by copies of the clock generator's and decoder's last gates (phase-2 network below). The block benches subadc and clockgen are schematic alone. Each figure names its bench, run with `signoff sim signoff/bazmdac.toml BENCH --corner CORNER`; all of them come from one `signoff run signoff/bazmdac.toml` inside `bash .ci/run` on a clean clone of 4c951c7 (2026-12-22, 19.2 minutes on 8 cores; see Run times), which gave the same figures as the clean-clone runs of 4bb0ab8 and a9ddcd5 before it. Transient benches are noiseless, so the SINAD figures carry no circuit noise. The noise row is an estimate from .noise and the sampled kT C, and the calibration adds that estimate to the model as Gaussian noise.

| row | limit | tt_1v20_27c | ss_1v08_95c | ss_1v08_m40c | ff_1v32_m40c | view | bench |
|---|---|---|---|---|---|---|---|
| SINAD, 200 conversions (function_typ) | >= 61 dB | 83.1 |  |  |  | extracted array | stage_typ |
| SINAD, 64 conversions (function) | >= 61 dB | 82.6 | 83.4 | 82.2 | 83.5 | extracted array | stage |
| power at 20 MS/s (power) | <= 5 mW | 2.94 |  |  |  | extracted array | stage_typ |
| settling error, full-scale step with full dither (settling_error) | <= 0.1 % | 0.0008 | 0.0025 | 0.0053 | 0.0038 | extracted array | settling |
| phase margin, phase-2 loop (phase_margin) | >= 60 deg | 85.0 | 87.5 | 98.2 | 83.9 | phase-2 network | loop |
| common-mode phase margin (cm_phase_margin) | >= 45 deg | 55.9 | 54.1 | 59.0 | 57.3 | phase-2 network | loop |
| OTA DC gain (dc_gain) | >= 60 dB | 71.5 | 65.6 | 72.0 | 75.7 | phase-2 network | ota |
| input-referred noise, estimate (input_noise) | <= 200 uVrms | 172.7 | 177.8 | 143.8 | 168.0 | phase-2 network | noise |
| start-up time (startup) | <= 1000 ns | 149.1 | 299.1 | 399.1 | 199.1 | extracted array | startup |
| upper threshold error, mean -+ 3 sigma of 20 samples (upper_threshold) | within 50 mV | -34.8 / +40.7 |  |  |  | schematic | subadc |
| lower threshold error, mean -+ 3 sigma of 20 samples (lower_threshold) | within 50 mV | -34.4 / +41.6 |  |  |  | schematic | subadc |
| model residue against the transistors (model_agreement) | <= 0.2 % FS | 0.0065 | 0.0106 | 0.0137 | 0.0049 | extracted array and model | model |
| DAC mismatch estimate error ratio (dac_estimate) | <= 1 | 0.264 | 0.262 | 0.264 | 0.262 | model | calibration |
| DAC mismatch estimate error ratio, worst of 8 mismatch samples (dac_estimate_mismatch) | <= 1 | 0.271 |  |  |  | model | calibration |
| SNDR after calibration, -1 dBFS (sndr) | >= 61 dB | 64.8 | 64.7 | 66.2 | 65.0 | model | calibration |
| SFDR after calibration (sfdr, stretch) | >= 72 dB | 80.8 | 84.3 | 80.7 | 80.5 | model | calibration |
| first delayed-tap estimate error (dither_tap, stretch, not met) | <= 20 % | 36.7 | 36.7 | 36.1 | 36.7 | model | calibration |
| SNDR after calibration, worst of 8 mismatch samples (sndr_mismatch, stretch) | >= 61 dB | 64.6 |  |  |  | model | calibration |
| failures of the logic bench (logic_bench) | 0 | 0 |  |  |  | RTL and model | logic |
| outputs unknown after reset, Icarus (logic_reset) | 0 | 0 |  |  |  | RTL | reset |
| routing violations, stock OpenROAD flow (flow_violations) | 0 | 0 |  |  |  | routed logic | flow |
| worst setup slack, slow and fast libraries, 5% derate (flow_setup) | >= 0 ns | 13.61 |  |  |  | routed logic | flow |
| worst hold slack, slow and fast libraries, 5% derate (flow_hold) | >= 0 ns | 0.153 |  |  |  | routed logic | flow |
| upper threshold in the whole stage (stage_upper_threshold, project) | within 50 mV | +1.44 | +1.06 | +0.56 | +1.69 | extracted array | thresholds |
| lower threshold in the whole stage (stage_lower_threshold, project) | within 50 mV | -1.44 | -1.06 | -0.56 | -1.69 | extracted array | thresholds |
| slowest decision 0.5 mV or more from its threshold before phi2 (decision_margin, project) | >= 0 ps | 232.4 | 299.3 | 69.8 | 178.6 | extracted array | thresholds |
| clock edge-order margin (clock_order, project) | >= 0 ps | 60.9 | 101.6 | 103.5 | 38.9 | schematic | clockgen |
| largest bootstrap voltage (bootstrap_stress, project) | <= 1.65 V | 1.39 | 1.35 | 1.41 | 1.40 | extracted array | settling |
| settling error, residues near +-0.1 V after a full-scale one (small_settling, project) | <= 0.1 % | 0.0011 | 0.0025 | 0.0040 | 0.0087 | extracted array | settling |
| peak residue at 0 dBFS, full dither (peak_residue, project) | <= 1 Vref | 0.862 | 0.861 | 0.863 | 0.862 | extracted array | settling |
| model residue against the transistors at typical (model_agreement_typical, project) | <= 0.2 % FS | 0.0065 |  |  |  | extracted array and model | model |
| OTA offset, mean -+ 3 sigma of 8 samples (ota_offset, project) | within 5 mV | -2.11 / +2.52 |  |  |  | extracted array | offset |
| delta, mean -+ 3 sigma of 20 samples (dac_delta, project) | within 0.1 % | -0.070 / +0.051 |  |  |  | extracted array alone | capacitors |
| DAC to dither ratio error, mean -+ 3 sigma of 20 samples (dac_dither_ratio, project) | within 0.3 % | -0.143 / +0.209 |  |  |  | extracted array alone | capacitors |
| Cx to DAC ratio error, mean -+ 3 sigma of 20 samples (input_dac_ratio, project) | within 0.15 % | -0.098 / +0.088 |  |  |  | extracted array alone | capacitors |

Every binding row is met at the four signoff corners. The OTA's DC gain and the noise miss at ff_1v08_95c and ff_1v32_95c, which stand in signoff/pending. The mismatch rows draw from seed 1 at tt_1v20_27c only; the three other corners of a mismatch row are not run. Stretch rows gate nothing: SFDR after calibration is met, and the first delayed-tap estimate is not (36.1 to 36.7% against 20%). Every capacitor is reset for 24 ns, so the model's tap is at most 1.5e-8 of the dither weight at three corners and 6.4e-6 at ss_1v08_m40c, while the estimate over 2^26 conversions spreads by about 3.6e-4 of it. The bench divides the error by the larger of the tap and three times that spread, so for a zero tap it prints the estimate's own scatter, 27 to 37% in the runs so far (design review, case 8; doc/notes.md, Calibration). The logic applied no tap in any of these runs.

The noise row adds the charge frozen on the summing nodes (kT times the capacitance on M, read by AC at 1 MHz in phase 1 with the outputs at their phase-1 common mode) to the .noise of the phase-2 loop read at the next stage's held sample behind its bootstrapped switch, from 1 kHz to 10 GHz, with the next stage's own devices taken out. The row holds with that next stage, the one the Ports table gives for outp and outn. A lighter next stage, or one sampled on its top plate without the clamp, holds more of the OTA's phase-2 noise and misses the row at typical transistors when hot.

The model bench runs 16 whole-stage conversions after 2 of warm-up and 12 at fixed inputs that give the model its DAC-to-dither step ratio (design review, case 12), with samples 1 mV apart around the upper threshold, and feeds the transistors' own decisions into the model (case 3). The calibration bench takes its model's parameters from the capacitor bench, the 12 step conversions, the switches and the phase-2 network at the corner and sample, with the comparator thresholds at their design values, and runs the model with the logic for 2^26 conversions of the 1.9 MHz, -1 dBFS sine, then reads SNDR and SFDR from a coherent record of 16384 corrected codes; before calibration, with nominal weights, the same record gives 55.8 dB of SNDR at tt_1v20_27c. The DAC estimate ratio is |delta estimate - delta| over the larger of 0.1 |delta| and 3e-4, with delta from the array's own capacitor bench at the same corner and sample.

The array's own configuration (signoff/array.toml, `signoff run signoff/array.toml`) runs DRC, LVS and capacitance extraction of the drawn array and holds one row, the extracted mean DAC capacitor over 15 times the mean dither capacitor:

| row | limit | tt_1v20_27c | ss_1v08_95c | ff_1v32_m40c | view |
|---|---|---|---|---|---|
| extracted mean DAC capacitor over 15 times the mean dither capacitor, error (dac_dither_drawn) | within 0.1 % | 0.0189 | 0.0174 | 0.0210 | extracted, no mismatch |

The capacitor bench drives the negative plates in antiphase and reads the differential charge, so the couplings from the other half count with their sign; with both halves driven in phase the same row read 0.0006% (doc/notes.md, Benches). DRC and LVS of the array are clean in the same run, and its planted fault fails LVS as it must. The array with its switches measures 135.5 x 186.1 um, 25,210 um2 (reported by layout/array.tcl and by signoff as array.area_um2).

![array layout](doc/array.png)

doc/datasheet.md gives every row with its least, typical and greatest value, the mismatch statistics and the main curves (spectrum before and after calibration, residue against input, settling at the slow corner, convergence of the calibration). `make datasheet` wrote it from the run above.

Outside CI, `make crossings` ran each block's shortest bench at the corners that the sign-off corners keep apart (slow and cold, fast and hot at 1.08 V, slow transistors with best-case passives, fast ones with worst-case passives). Its figures, and the three that miss (the OTA's DC gain and the noise at ff_1v08_95c, and the comparator mismatch with fast transistors), are in doc/notes.md, section Crossings, and in signoff/pending. That run came before the last clock change of the comparators and was not repeated.

## Getting started

The project needs ngspice 45 with OSDI and d_cosim, Icarus Verilog, Verilator (5.046 here), Yosys, Python 3 with NumPy, pytest and matplotlib, Magic with the kit's technology files (it draws the array), OpenROAD with its stock flow for ihp-sg13g2 at $FLOW_HOME, and `signoff`, the project's sign-off tool, installed on the machine; signoff runs the DRC, LVS and extraction of the array. On a fresh machine:

    python3 -m pip install -r requirements.txt && make typ
    make test

`make typ` builds the dither logic for d_cosim, draws the array and runs the whole stage at typical with a 1.9 MHz, -1 dBFS sine over 200 conversions. `make test` builds the logic and the model, runs the tests of the measurement code, then `signoff run` on signoff/array.toml and on signoff/bazmdac.toml, and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. `bash .ci/run` installs what it can from apt and pip and runs `make test`.

| target | runs |
|---|---|
| make typ | stage_typ at tt_1v20_27c |
| make corners CORNER=NAME | stage_typ at that corner |
| make mc SEED=N | subadc and the array's capacitor ratios over 20 mismatch samples and the OTA offset over 8, from seed N, at tt_1v20_27c |
| make model | builds the Verilator binaries under build/model/: the model on a stimulus file, the calibration testbench and the logic bench |
| make cal | the calibration logic with the transistor stage in d_cosim for 24 conversions at tt_1v20_27c (benches/cal.toml), printing its partial correlations every 4 conversions, then the calibration bench at tt_1v20_27c without mismatch (the model with the logic to 2^26 conversions) |
| make datasheet | doc/datasheet.md and its plots from the last `signoff run` of signoff/bazmdac.toml |
| make layout | draws the array with Magic into build/layout/array.gds and prints its area |
| make pex | extracts the drawn array with signoff (signoff extract signoff/array.toml array) |
| make picture | redraws doc/array.png from the GDS (needs $PYTHON_EXE with the klayout module) |
| make crossings | the block benches at the crossing corners of benches/crossings.toml, outside CI |
| make test | the tests, then signoff run on both configurations |

The flow bench (flow/run.sh) runs the stock OpenROAD flow on the calibration logic through routing and reads its slack at the slow and fast libraries. The flow's own `make lvs` fails as installed, so it is not run, and the routed logic has no LVS.

## Ports

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input, common mode VCM |
| outp, outn | out | residue, common mode VCMO near VDD/2. The results hold with the benches' next stage on these outputs (benches/next_stage.spi): 15 Cu a side sampled on its bottom plate through a bootstrapped 10 um NMOS switch, plate a clamped to 0.3 V by a 4 um NMOS until ph2 falls. |
| vrefp, vrefn, vcm | in | references, 0.9 V, 0.3 V and 0.6 V |
| ibias | in | 20 uA into the bias block, from vdd |
| clk | in | 20 MHz clock; phase 2 follows its high half |
| p1, p2, p3 | in | dither bits from the logic (1 puts +Vref/15 at the output, 0 puts -Vref/15) |
| s | in | DAC choice (1 selects CD+) |
| dp, dm | out | comparator decisions, q = dp - dm |
| ph2 | out | early copy of phi2; its falling edge is where the residue is taken |
| vdd, vss | supply | 1.08 to 1.32 V |

## Timing

Each conversion n runs from one CLK rise to the next. The table fixes which bits belong to which code, for the benches here and for the calibration logic.

| event | edge |
|---|---|
| LFSR launches p1, p2, p3 and s for conversion n | CLK fall before conversion n (start of phi1) |
| decoder latches p and s | fall of phi1e, the sampling instant of conversion n (transparent while phi1e is high) |
| comparators' top plates released | rise of phi1eb, one gate after phi1e falls |
| comparators' bottom plates to the rails (hold) | rise of phih, once the bootstrapped input gates are down |
| comparators decide q | rise of phic, four gates into the hold; dp and dm stay low until the decision and hold it until phic falls in the next phase 1 |
| DAC and dither plates switch | phi2 of conversion n, which rises 0.85 ns after phic at ss_1v08_m40c, after the slowest decision |
| residue n is taken by the next stage and the backend | fall of ph2, two gate delays before the plate switches open |
| the backend registers dp and dm of conversion n | fall of ph2, with the residue |
| the logic pairs code n with | the p and s it launched at the CLK fall before conversion n, and reads code n with its dp and dm at the CLK rise of conversion n + 1 |

The stage benches read p and s at the logic's outputs just before the CLK rise that samples conversion n, and the code from the next stage's held sample, so a bit applied one cycle late breaks the fitted SINAD. The thresholds bench prints the margin between phi2's rise and the slowest decision of its search among inputs at least 0.5 mV from their threshold (row decision_margin), and the slowest decision of all beside it.

## Sign-off

`signoff/bazmdac.toml` includes the locked limits (`signoff/bazmdac.limits.toml`, an unedited copy), lists the leaf cells and gives the array its layout key, so every stage bench simulates the array extracted; the decks include the levels above the leaf cells (`cells/subadc.spice`, `cells/stage.spice`). Besides the rows of the specification it holds the project's own rows: the clock edge order, the largest bootstrap voltage, the small-residue settling, the peak residue at 0 dBFS with full dither, the OTA offset over mismatch, the three capacitor ratios over mismatch (delta, the DAC to dither ratio and the Cx to DAC ratio), both sub-ADC thresholds as the whole stage sees them, the decision margin, and the model's agreement at tt_1v20_27c alone (model_agreement_typical, the same run as model_agreement there, which the planted fault dac_choice fails so that its run costs one corner).

The model, calibration, logic, reset and flow benches are command benches. The model and calibration benches (benches/model_bench.py, benches/calibration.py) run their block benches at the corner and sample through signoff's header and netlist into their own run folder (bazmdac/model.py), then the Verilator binaries that `make model` built. The logic, reset and flow benches simulate no corner and hold their rows at tt_1v20_27c.

Four planted faults must each fail their row:

| fault | slip | must fail |
|---|---|---|
| late_handover | ph2 taken from phi2b instead of the early chain (clock generator) | clock_order |
| dac_choice | the latched s instead of its complement on the CD- drive (decoder), so both DAC capacitors serve when s = 1 | model_agreement_typical |
| code_paired_late | each code paired with the bits of the conversion before it (calibration logic) | logic_bench |
| dither_on_dac | the first dither unit of the middle row drawn as a CD+ unit (array layout, signoff/array.toml) | LVS |

`signoff/array.toml` is of kind analog: DRC, LVS and capacitance extraction of the array, and the extracted DAC to dither ratio at tt_1v20_27c, ss_1v08_95c and ff_1v32_m40c.

In the run above both configurations ended with SIGNOFF PASS, every planted fault failing its row.

Every row not met and every part not built yet stands in signoff/pending with its reason, and doc/notes.md keeps the analysis of each miss. What stands there now are the three misses at the crossings outside the sign-off corners and the two parts of the design review that come with the stage's whole range (over-range calibration windows and device stress beyond full scale).

## Run times

Machines of this kind differ in speed by about three times (12.3 s of a core a whole-stage clock period on the slower ones, 3.6 to 4.3 s on this one), so a run's CPU time is given with the machine's seconds a period. The clean-clone `bash .ci/run` of 4c951c7 (after it only the README and signoff/pending changed) took 19.2 minutes of wall time on this 8-core machine and 102 core-minutes (6047 s of user and 79 s of system time, from bash's time around the whole run), with SIGNOFF PASS for both configurations. Its stage bench at tt_1v20_27c ran 73 periods in 316 s, 4.3 s a period. The clean-clone runs of 6bc6009 and 2fd58c5 just before it on the same machine, which differ from it in time-outs alone, took 18.8 and 17.4 minutes and 102 and 93 core-minutes at 4.3 and 3.6 s a period, with the same figures. The clean-clone run of 4bb0ab8, on an earlier machine at 10.3 s a period, took 44.9 minutes and 236 core-minutes. On that machine the stage deck of 55ad08d, run beside today's, took 11.1 against 10.3 s a period, a ratio of 0.93; the slower machines of the kind took 12.3 s a period with that deck.

The time per period fell by 7%, from KLU alone, against the 0.6 we aimed at. Every looser truncation tolerance, and the trapezoidal rule, moved the next stage's held sample by more than a sixth of a 13-bit step, so the function records keep their integration settings (doc/notes.md, Simulation time, gives every setting tried with its figures). The other benches were cut instead. CPU minutes below are from the run of 4c951c7:

| bench | runs | whole-stage periods a run | periods | CPU minutes |
|---|---|---|---|---|
| stage_typ | 1 | 209 | 209 | 14.8 |
| stage | 4 corners | 73 | 292 | 21.6 |
| settling | 4 corners | 12, then 8 of 225 ns | 80 | 4.1 |
| thresholds | 4 corners | 22 | 88 | 6.6 |
| startup | 4 corners | 27 | 108 | 5.3 |
| offset | 8 samples | 6.4 | 51 | 2.6 |
| model | 4 corners | 30 | 120 | 5.3 |
| calibration | 4 corners, 8 samples | 14 | 182 | 16.3 |
| ota, loop, noise | 12 | none (one period of the phase-2 network) | 0 | 1.2 |
| subadc | 20 samples | none (22 periods of the sub-ADC alone) | 0 | 6.8 |
| clockgen, capacitors, logic, reset | | none | 0 | 1.4 |
| planted faults | 3 | 30 (dac_choice at tt_1v20_27c) | 30 | 2.0 |
| flow | 1 | none | 0 | 7.4 of wall time, two threads |

CPU minutes are each bench's wall time summed over its runs, which the machine's eight jobs at a time kept close to one core a run. The calibration's 182 periods include one rerun: its sample 8 stopped on 'timestep too small' at reltol=2e-3 and ran through at 1e-3, as the extraction allows (doc/notes.md, Simulation time). Outside the two function records the whole-stage benches simulate 659 periods; in the run of 4bb0ab8 their CPU time, the calibration's 2^26-conversion model runs and networks left out, was that of about 445 periods of the stage bench.

The budget is about 200 core-minutes on the slower machines of the kind, which 2 cores finish inside CI's 120 minutes. Scaled by 12.3 over 4.3 s a period, the run of 4c951c7 would take about 290 core-minutes there (the run of 4bb0ab8, scaled by 12.3 over 10.3, about 282), so a 2-core machine of that speed would need about 145 minutes, and one of this machine's speed about 51. The budget is not met, and stands in signoff/pending (run_budget). The two function records, which are kept as they are, take 36 of the 102 core-minutes. Every `minutes` in the configurations is at least three times the longest run of its bench in the three clean-clone runs on this machine, scaled to 12.3 s a period (time-out against three times that run: stage_typ 145 minutes against 131, stage 60 against 52, thresholds 25 against 19, calibration 45 against 38, flow 75 against 69, startup 15 against 13, settling 15 against 11, model 20 against 12, subadc and logic 6 against 5). The longest calibration run is mismatch sample 4, whose phase-2 network fails gmin and source stepping at one operating point and finds it by the transient operating point, in 189 s of CPU against 8 to 10 s for the other runs in the run of 4c951c7.

`make cal` on a fresh clone, its builds included, took 5.8 minutes and 5.9 core-minutes. That was measured on an earlier machine of 4.7 to 6.6 s a period.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; the decoder's small gates are subcircuits of their own in its file |
| layout/ | the Magic Tcl script that draws the array and its switches, and the script that draws doc/array.png |
| rtl/ | the dither LFSR, the calibration logic, the threshold search of the thresholds and subadc benches, and their d_cosim wrappers |
| model/ | the real-number SystemVerilog stage and the bench that runs it on a stimulus file |
| benches/ | ngspice decks, the command benches, the logic and calibration testbenches, and the scripts that turn their records into figures; benches/crossings.toml for `make crossings`, benches/cal.toml for `make cal` |
| flow/ | the OpenROAD flow script of the calibration logic, its configuration and constraints |
| bazmdac/ | measurement code: waveform reading, sine fit and SINAD, FFT SNDR and SFDR, settling, loop gain, noise, start-up, thresholds, capacitor ratios, model parameter extraction, calibration files, flow reports |
| tests/ | tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| doc/ | design notes, the design review table, the calibration logic, the datasheet and its generator, the pictures |
