# bazmdac

bazmdac is the first residue stage of a 12-bit, 20 MS/s pipelined ADC on IHP SG13G2, built with sg13_lv devices for 1.08 to 1.32 V and -40 to 95 C. It samples a 1 Vpp differential input, resolves 1.5 bits with two StrongARM comparators and amplifies the residue by two in a fixed-feedback switched-capacitor MDAC. Two equal DAC capacitors both stay on the summing node, and a pseudo-random bit s picks the one that serves a nonzero decision, while three dither capacitors inject Vref/15 each. A start-up calibration is to measure the stage gain and the DAC mismatch by correlating the backend codes with these bits; it is not built yet.

```
            phi1: track                          phi2: amplify
 vinp/vinn --[bootstrap sw]--+--Cx 30Cu--+--M--[OTA]--+-- outp/outn --> next stage, ph2
                             |           |  \__Cf 15Cu_|
                             |           +--CD+ 15Cu--[VREFP|VREFN|VCM]
                             |           +--CD- 15Cu--[VREFP|VREFN|VCM]
                             |           +--3 x Cp 1Cu-[VREFP|VREFN|VCM]
                             |           +--clamp to VCMI on phi1e
                     [sub-ADC: 2 comparators, +-Vref/4] --dp,dm--> [decoder: latches s, p; break-before-make]
 clk --> [clock generator: phi1, phi1e, phi2, phi2e = ph2, phic]     s, p1..p3 <-- LFSR (logic)
 ibias --> [bias: cascode mirrors, VCMO, VCMI replica]
```

Per side, Cx = 30 Cu, Cf = 15 Cu, CD+ = CD- = 15 Cu and three Cp = 1 Cu, with Cu = 50 fF of cap_cmim, so 78 units sit on each summing node. The transfer, in differential volts, is

    out = 2 vin - q (1 + delta s) Vref + (Vref / 15) (p1 + p2 + p3)

with Vref = 0.6 V (VREFP 0.9 V, VREFN 0.3 V), q = dp - dm, and thresholds at plus and minus Vref/4. In the transfer p and s take the values +1 and -1: a logic 1 on a dither bit puts +Vref/15 at the output and a logic 0 puts -Vref/15, and a logic 1 on s (s = +1) selects CD+ while a 0 (s = -1) selects CD-.

## Results

Every figure below comes from schematic simulation in ngspice (transistors with estimated wire loads; nothing is drawn or extracted yet). Each names its bench, run with `signoff sim signoff/bazmdac.toml BENCH --corner CORNER`. Transient benches are noiseless, so the SINAD figures carry no circuit noise; the noise row is an estimate from .noise and the sampled kT C.

| row | limit | tt_1v20_27c | ss_1v08_95c | ss_1v08_m40c | ff_1v32_m40c | bench | status |
|---|---|---|---|---|---|---|---|
| SINAD, 200 conversions (function_typ) | >= 61 dB | 79.5 | | | | stage_typ | met |
| SINAD, 64 conversions (function) | >= 61 dB | 79.3 | 55.2 | 40.1 | 75.4 | stage | unmet at ss |
| power at 20 MS/s | <= 5 mW | 2.53 | | | | stage_typ | met |
| settling error, full-scale step with full dither | <= 0.1 % | 0.042 | 0.047 | 0.037 | 0.054 | settling | met |
| phase margin, phi2 loop | >= 60 deg | 81.1 | 85.8 | 101.4 | 78.7 | loop | met |
| common-mode phase margin | >= 45 deg | 49.9 | 48.2 | 51.8 | 50.4 | loop | met |
| OTA DC gain | >= 60 dB | 72.8 | 66.6 | 74.0 | 77.5 | ota | met |
| input-referred noise (estimate) | <= 200 uVrms | 201.5 | 216.3 | 200.5 | 194.1 | noise | unmet |
| start-up time | <= 1000 ns | 99 | 249 | 349 | 99 | startup | met |
| upper threshold error, 3 sigma of 20 samples | within 50 mV | 30.5 | | | | subadc | met |
| lower threshold error, 3 sigma of 20 samples | within 50 mV | -18.4 | | | | subadc | met |
| clock edge-order margin (project row) | >= 0 ps | 122.6 | 190.4 | 190.0 | 82.7 | clockgen | met |
| largest bootstrap voltage (project row) | <= 1.65 V | 1.45 | 1.39 | 1.41 | 1.47 | settling | met |
| peak residue at 0 dBFS, full dither (project row) | <= 1 Vref | 0.872 | 0.865 | 0.853 | 0.876 | settling | met |
| OTA offset, 3 sigma of 8 samples (project row) | within 5 mV | -1.58 | | | | offset | met |

All values are from one `signoff run signoff/bazmdac.toml` on a clean clone (schematic). The noise row adds the charge frozen on the summing nodes (kT times the capacitance on M, read by AC at 1 MHz) to .noise of the phi2 loop integrated from 1 kHz to 10 GHz. The rows of the calibration, the model and the logic have no bench yet; they, the unmet rows and the parts not built are listed in signoff/pending, and doc/notes.md keeps the analysis of each miss. Mismatch rows are drawn at the typical corner only.

## Getting started

The project needs ngspice 45 with OSDI and d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool, installed on the machine. On a fresh machine:

    python3 -m pip install -r requirements.txt && make typ
    make test

`make typ` builds the dither logic for d_cosim and runs the whole stage at typical with a 1.9 MHz, -1 dBFS sine over 200 conversions. `make test` runs the tests of the measurement code and then `signoff run` on every configuration in signoff/, and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

| target | runs |
|---|---|
| make typ | stage_typ at tt_1v20_27c |
| make corners CORNER=NAME | stage_typ at that corner |
| make mc SEED=N | subadc and the array's capacitor ratios over 20 mismatch samples and the OTA offset over 8, from seed N |
| make test | the tests, then signoff run |
| make layout, pex, cal, datasheet | not built yet; they stop with a message |

## Ports

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input, common mode VCM |
| outp, outn | out | residue, common mode near VDD/2 |
| vrefp, vrefn, vcm | in | references, 0.9 V, 0.3 V and 0.6 V |
| ibias | in | 20 uA into the bias block, from vdd |
| clk | in | 20 MHz clock; phi2 follows its high half |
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
| comparators decide q | rise of phic, after phi1 has fallen; held through phi2 |
| DAC and dither plates switch | phi2 of conversion n |
| residue n is taken by the next stage and the backend | fall of ph2, two gate delays before the plate switches open |
| the logic pairs code n with | the p and s it launched at the CLK fall before conversion n |

The stage benches read p and s at the logic's outputs just before the CLK rise that samples conversion n, and the code from the next stage's held sample, so a bit applied one cycle late breaks the fitted SINAD.

## Sign-off

`signoff/bazmdac.toml` includes the locked limits (`signoff/bazmdac.limits.toml`, an unedited copy) and lists the leaf cells; the decks include the levels above them (`cells/subadc.spice`, `cells/stage.spice`). Besides the rows of the specification it holds the project's own rows: the clock edge order, the largest bootstrap voltage, the peak residue at 0 dBFS with full dither and the OTA offset over mismatch. The planted fault `late_handover` takes ph2 from phi2 instead of the early chain and must fail the clock order row. Every row not met and every part not built yet stands in signoff/pending with its reason.

## Run times

One whole-stage conversion took 8.75 s of one core in the 200-conversion record (stage_typ at tt_1v20_27c, 30.5 minutes for 209 clock periods including eight of warm-up, with eight runs sharing the machine). That is above the 3 s planned for, but 1.9 MHz at 20 MS/s is coherent only over multiples of 200 conversions, so the record keeps its 200. A whole `bash .ci/run` on a clean clone took 35.4 minutes on this 8-core machine and 136 core-minutes of ngspice and Python, so a 2-core machine needs about 70 to 80 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; the decoder's small gates are subcircuits of their own in its file |
| rtl/ | the dither LFSR and its d_cosim wrapper |
| benches/ | ngspice decks and the scripts that turn their records into figures |
| bazmdac/ | measurement code: waveform reading, sine fit and SINAD, settling, loop gain, noise, start-up |
| tests/ | tests of the measurement code, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design notes and the design review table |
