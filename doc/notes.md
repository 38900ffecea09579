# Design notes

Each entry is a design failure met while building the stage, with its cause and the fix. Figures come from ngspice at the corner named. Up to the section Array layout they come from the schematic with wire estimates; from there on the stage benches draw the array extracted from its layout and the rest of the stage as schematic, as signoff/bazmdac.toml does.

## OTA and bias

- Output reset to VCMO did not hold. The common-mode loop fought the reset switches and pulled the rppd divider from 0.60 V to 0.48 V. The outputs were then reset by closing each output stage as a diode, so they sat at the driver Vgs (0.35 to 0.45 V) during phi1.
- A transmission gate between the outputs left 0.28 V differential at the end of phi1 at ss_1v08_m40c, because both devices are nearly off at mid-rail. The diode reset switches sat near 0.4 V, where an NMOS keeps 0.6 V of gate drive.
- With the output stage closed as a diode, the common-mode loop lost an inversion and latched the output common mode at 0.14 V. A PMOS switch cut the sense device off during phi1.
- The diode reset made phase 2 start from the driver Vgs every cycle. In the settling bench at ss_1v08_m40c (schematic, outputs recorded) the output common mode started phase 2 at 0.39 V, swung from 0.26 to 0.74 V and ended it at 0.474 V, 66 mV under VCMO and falling at 5.7 mV/ns, so the next stage's transmission gate sampled with a lag that depended on its voltage. The outputs and the first-stage outputs are now shorted pairwise in phi1 by 0.3 um NMOS switches, whose lower threshold leaves them conducting at VCMO at 1.08 V and -40 C, and the common-mode loop runs through phi1. Phase 2 now starts within 6 mV of VCMO.
- With the loop running through phi1, the common-mode feedback node has no DC path in any operating point, which then landed with the outputs at a rail or failed (settling and loop benches at ss_1v08_m40c). The benches start that node near its working value (.nodeset) and hold it, the outputs and the first-stage outputs for the transient's operating point (.ic).
- The common-mode loop had a phase dip to -126 degrees at 10 MHz and 48 degrees of margin at 44 MHz (loop bench, ss_1v08_95c). The output common mode reached vbp through the gate-drain capacitance of the output sources and moved the tail current. The output sources now have their own gate line (vbo), which gave a single-pole loop up to 10 MHz and 57.5 degrees.
- The minimum switches of the switched-capacitor common-mode feedback had about 45 kohm at mid-rail at ss cold, in series with Cs inside the loop. 4/0.3 um switches raised the common-mode margin to 62 degrees at ss_1v08_95c.
- After a full-scale step the output common mode still rang with a 17 ns period and ended phase 2 8 mV above VCMO (settling bench, ss_1v08_m40c). The offset is the current the tail loses against vbp's replica, which only the controlled quarter of the load could absorb. Half of each load is now under common-mode control, with the sense device doubled. The common-mode loop crosses at 78 to 129 MHz with 54 to 59 degrees over the four corners (loop bench), and at ph2's fall the output common mode sits 3 to 6 mV under VCMO and moves by under 0.11 mV/ns (settling bench).
- The summing nodes reset on their clamps alone with a time constant of about 4 ns at ss_1v08_m40c, so 0.1 to 0.3% of the phase-1 step, including the previous residue through Cf, was still on M at the sampling edge. The clamps' speed depends on VCMI, whose level moved by 1.7 mV between the 25 ns and 200 ns runs, so the small-residue settling error came out at 0.102% (settling bench, schematic). A switch across the OTA inputs on phi1e now resets M differentially in about 1 ns, and the small-residue error fell to 0.004%.
- A single 3.2 um finger mirrored against 6.4 um fingers gave 47.7 uA instead of 40 uA, from width effects. Finger widths are now equal within each mirror family.
- ngspice's per-device noise totals for the PSP models do not add up to the total; the per-source entries do, so contributions are read from those.
- The common-mode feedback sense capacitors sat on the OTA outputs inside the cell, so no bench could open the common-mode loop. They now have ports of their own (sensep, sensen), tied to the outputs in the stage and placed behind the injection point in the loop bench.

## Comparator and sub-ADC

- Shared ladder taps let the lower comparator, far from its own threshold, kick the taps unequally and move the upper threshold by about 9 mV. Each comparator now has its own 63 kohm ladder.
- The first sizing (input pairs 4/0.3 um, latch NMOS 2/0.13 um) gave a threshold sigma of 11.5 mV, because the latch offset reaches the input at 0.6 V/V. Input pairs of 8/0.3 um, latch NMOS of 3/0.2 um and an 8 um tail bring sigma to 8 mV and the ss_1v08_m40c delay from 0.70 to 0.46 ns.
- mm_ok=0 does not switch mismatch off in the kit's ngspice mismatch models. Contributions were studied with gate-offset sources instead.
- A 50 ps transient step capped the maximum step and took 87 s of CPU. A 0.5 ns step with the pulse breakpoints gives the same thresholds in 20 to 30 s.
- In the stage at ss_1v08_m40c the thresholds sat at 0.22 to 0.25 V instead of 0.15 V. The comparators read the Cx bottom plates, which float after phi1 and fall by 50 mV in common mode as the OTA leaves its reset, while their threshold pairs sat on quiet 0.6 V taps, so the input pairs carried less current than the threshold pairs. Each comparator now samples the input on its own capacitors: the top plates are released on phi1eb, the bottom plates go from the input to vss, and a reference unit stepping from VREFP to VREFN against four input units sets the threshold. With one input pair, both gates sit at the same voltage when the input is at a threshold. The thresholds bench (staircase in the whole stage, schematic) gives -3 to +3 mV at the four corners.
- Ladder taps on the sampling capacitors would have needed transmission gates near mid-supply, which measured 17 to 40 kohm at ss_1v08_m40c (one-off run). The capacitor ratio needs switches only to vss and to the references.
- The first hold switches pulled the input units to VREFN with 0.78 V of gate drive and took 400 ps to settle at ss_1v08_m40c, so the comparators fired on moving plates: +78 and -100 mV in the subadc bench (one sample). The input units now go to vss with the full supply on the gate (150 ps), and the reference unit swings on phi1b, before the hold.
- With the input units at vss the comparator gates start near 0.6 V at ss cold, where the pair barely conducts. A lift unit on each side, driven by phic, raises both gates by about vdd/7.
- At ss_1v08_m40c the latch regenerates near mid-supply, where neither latch device has gate drive, at about 90 ps per e-fold: 0.55 ns from phic to a logic level for an input 3 mV from a threshold with a single output inverter, 0.65 ns with the output buffers below. Wider or longer latch devices and a double-tail latch were no faster (one-off runs). Phase 2 therefore starts 0.85 ns after phic at ss cold, and the thresholds bench prints the margin of the slowest decision.
- The single-pair comparator first gave a threshold sigma of 18.3 mV (upper) and 14.6 mV (lower) over 20 samples at tt_1v20_27c, 3 sigma -55.8 mV against 50 (subadc bench, seed 1). At the raised common mode the pair gives little gain before the latch: a gate offset on the latch NMOS reaches the input at 1.7 V/V, as much as one on the pair itself, and one on the latch PMOS at 0.4 V/V (tt_1v20_27c, offset sources in the subadc bench). Latch NMOS of 6/0.3 um instead of 3/0.2 um gave 7.8 and 11.0 mV. Larger ones (8/0.4 um) slowed the decision by 70 ps at ss_1v08_m40c and let the losing output rise to 0.6 V before the latch parted. With the output buffers below the same seed gives 12.4 and 12.1 mV, 3 sigma +46.9 and +36.8 mV; the row is met, with little margin on the upper threshold.
- With a single inverter at each output, dp drove the decoder while its complement drove nothing, and the unequal Miller load on the latch nodes moved both thresholds inwards by 12 mV at tt_1v20_27c (1.8 mV per fF of difference, subadc bench with a dummy load). Three small stages now isolate the latch from the load.
- The fixed unit opposite the reference unit was first tied straight to VREFN. The lift edge kicks both bottom plates while the comparator decides, and only the driven one moved, which pushed the thresholds out by 7 mV at tt_1v20_27c. The fixed unit now sits on VREFN through a copy of the reference driver held on; 5.5 mV remain in the subadc bench at tt_1v20_27c.
- The 5.7 mV that remained outside plus and minus Vref/4 (subadc bench, tt_1v20_27c, no mismatch) did not move with equal output loads, with the comparator's inputs and outputs swapped, with ideal input switches, with an ideal reference drive (4.5 mV), without the lift units (6.4 mV), with reltol=1e-6 or with a 10 ps step, and no decision depended on the one before (one-off runs). The comparators fired two gates into the hold, when the bottom plates were still 27 mV above vss and had been 30 mV apart 50 ps earlier, having started from the two different input voltages. The comparators now fire four gates into the hold: 1.4 mV at tt_1v20_27c, 0.6 mV at ss_1v08_m40c and 1.8 mV at ff_1v32_m40c. The thresholds bench's decision margin at ss_1v08_m40c fell from 149.8 to 68.5 ps; its cause was not looked into.
- In the CI run after the clock bench got its heavier loads, lower_threshold came out at -50.3 mV against 50 (worst of mean and 3 sigma; mean -9.8 mV, sigma 13.5 mV over 20 samples from seed 1, tt_1v20_27c), with the 5.7 mV above in the mean. With the four gates of hold the same bench gives a sigma of 11.9 mV (upper) and 11.8 mV (lower) and a worst of 38.4 and 38.8 mV (the clock generator's new devices change which random values the comparators draw, so the samples are not the same ones).
- The lift units carry no signal, so a gate offset reaches the input at (6 Cu + parasitics) / 4 Cu, about 1.64 V/V. Three input units a side taken to vss in the hold and the fourth to vdd, through a PMOS on the complement of phih, give the gates the same starting level without them, at about 1.4 V/V: 8.3 and 9.8 mV sigma over 20 samples at tt_1v20_27c, and 10.2 to 12.1 mV with fast transistors at the crossings, against 17 to 19 mV with the lift units. It was not kept: with it the held operating point of the OTA, loop and noise benches failed at two to four of the four corners, and the bench could not be made to converge at every corner within the time given to it (see Benches). It is the first change to take up again.
- Over 20 samples at tt_1v20_27c (seed 1, signoff sim) the closed-loop subadc bench gave the upper threshold a mean of -2.2 mV and a sigma of 15.8 mV (3 sigma -49.6 mV, met by 0.4 mV) and the lower -0.7 and 11.6 mV. On four of those samples the former bench, which repeated one steady input for each bisection step, read up to 3.1 mV closer to nominal, while without mismatch the two agree within 0.06 mV. In the new bench each comparator decides right after a conversion about 300 mV away on the other side, as in the stage, so with mismatch the threshold depends on the conversion before it. The cause in the comparator's reset or hold has not been found. It is the first thing to look at with the rail-switched units above.
- The SR latch at the comparator outputs is replaced by buffers. Both outputs stay low until the decision and hold it until phic falls in phase 1, so a DAC plate stays at VCM until its decision arrives instead of starting towards the previous one.

## Clock generator

- The operating point failed at ss_1v08_m40c. The loop through both phase gates has 18 inversions and acts as a latch while gmin stepping holds CLK near mid-supply. A .nodeset that starts the generator in phase 1 fixes it.
- phi2b off to phi1 on was 160 ps at ff_1v32_m40c. A long-gate sense inverter added only 8 ps; a three-inverter sense chain gives 193 ps.
- The comparator hold (phih) must start only after the bootstrapped input gates are down. With its NAND sized like the other gates it started 8.5 ps after the gate reached its source voltage at ff_1v32_m40c. A weaker pull-down gives 41 to 107 ps at the four corners (clockgen bench).
- Waiting for the decisions shortened phase 2 by 0.7 ns at ss_1v08_m40c, and settling there went from 0.037% to 0.37% (settling bench, with the CMFB node started where the earlier netlist's operating point put it). The phase 2 gate now takes a delayed copy of CLK, so phase 2 ends later by about as much as it starts later (24.24 ns at ss_1v08_m40c against 24.20 ns before) and phase 1 gives up the time.
- With the new gates the operating point of the settling bench failed again at ss_1v08_m40c. A .nodeset on the delayed clock and on the phase 2 gate output, beside the one on p1_on, starts the generator in phase 1 at every corner.

## Switch drives and whole stage

- The first switch decoder gave every plate, dither included, its own break-before-make cell with double buffers: 232 transistors, half of the stage. The whole stage then took 27 s of CPU per conversion. The dither plates now return to VCM on phi1 itself, so the clock's non-overlap serves as break-before-make, and the DAC drives lost a buffer stage: 140 transistors.
- With gear integration at reltol=1e-4 the stage needed 22 s per conversion, against 7.8 s with the trapezoidal rule at reltol=1e-3 (tt_1v20_27c, 8 conversions). Both gave the same residues to within one 13-bit step.
- The 200-conversion record with the trapezoidal rule stopped at 7.975 us, on a CLK rise, with 'timestep too small' at vrefp. The whole-stage benches now use gear integration at reltol=1e-3.
- Cf plate b is wired to the output, like Cx plate a to M, so no switch sits in the feedback path. It is reset with the output during phi1, and the charge it then holds is the same on both sides, so it leaves no differential term.

## Simulation time

- The whole-stage records (stage and stage_typ) run gear at reltol=2e-3 instead of 1e-3. Over 8 conversions after 4 of warm-up (schematic array, tt_1v20_27c, ss_1v08_95c and ss_1v08_m40c), no held residue moved by more than 0.025 mV, a sixth of the 13-bit step of 0.146 mV, and the CPU time fell by 19 to 25% (58 against 72 s at ss_1v08_m40c).
- A longer print step (tran 5n, which also lifts the largest time step) moved the residues by up to 0.11 mV and saved under 2%. abstol=1e-10 with vntol=1e-5 moved them by 3 uV and saved nothing, and maxord=2 changed nothing. None of them was kept. reltol=2e-3 with tran 5n moved a residue by 0.154 mV, more than one step.

- The small-signal benches (ota, loop, noise) take their held operating point from a 400 ns transient of the whole stage, which ran at reltol=1e-4. At reltol=1e-3 the dc gain, both phase margins and the noise were the same to the printed digit at the four signoff corners (extracted array, signoff sim of each bench), and the CPU time of a bench fell from 150 to 210 s to 67 to 127 s.

- The first whole run with the model, calibration, logic and flow benches took 217 core-minutes (clean-clone .ci/run, 39.2 minutes on 8 cores), against the 180 a 2-core machine allows. The held phase-2 network of the model's extraction was the largest part that could shrink: at ss_1v08_m40c each of its operating points failed both gmin steppings before source stepping found it, 225 s of CPU for one network run. The network now goes to source stepping at once (option gminsteps=0), takes the gain at three swings (0, 0.3 and 0.6 V, the gain being even in the swing) and checks the held point at the largest, which gave the same gains and brought the network run to 46 s at ss_1v08_m40c and 33 s at tt_1v20_27c (signoff sim of the model and calibration benches). The model takes four fixed-point steps of its gain instead of eight, which left every figure of both benches unchanged to the printed digit and cut the 2^26-conversion testbench from 34 to 22 s. The same gmin option in the small-signal benches' held operating point saved no CPU time that stood out from the load of the machine (ota, loop and noise at the four corners, signoff sim), and was not kept. The next clean-clone run, with the same figures, took 168 core-minutes and 27.1 minutes.

- A whole clean-clone run on a second machine of the same kind took 72 minutes and 436 core-minutes and failed, because stage_typ ran past its 40-minute time-out at 12.3 s a clock period (design review, case 24). The machine of these notes' later runs is of that slower speed: the stage bench of 55ad08d took 796 s of one core at tt_1v20_27c for its 73 periods, 10.9 s a period, with the machine loaded. The runs below are all from it.
- Where a period's time goes (stage deck at tt_1v20_27c, 4 warm-up and 8 recorded conversions, `rusage all`): device loading takes about 82% of the transient, at 3.6 iterations a time point and about 5 ms an iteration for the 439 PSP transistors, and 90% of the accepted points lie within 3 ns after the two CLK edges (about 180 after the rise and 140 after the fall, against one a nanosecond elsewhere). The points follow the edges of the clock generator, comparators and decoder, and the switch-off of the next stage's sampling network, whose small charges set the truncation error. The bench parts around the stage hold 34 of the 439 transistors.
- The d_cosim link of the dither logic makes ngspice lower trtol from 7 to 1 for the whole circuit. We tried the following on that deck at tt_1v20_27c, ss_1v08_95c and ss_1v08_m40c, each against the deck of 55ad08d run beside it, with the held residues of the 8 conversions compared (a sixth of a 13-bit step is 0.024 mV):

| setting | CPU against 55ad08d | largest held residue move | kept |
|---|---|---|---|
| xtrtol=7 | 0.52, 0.52, 0.44 | 0.310, 0.125, 0.221 mV | no |
| xtrtol=7, tran 1n or 0.5n | 0.56 and 0.63 at tt | 0.309 and 0.308 mV at tt | no |
| xtrtol=3 | 0.67 at tt, 0.60 at ss_1v08_m40c | 0.088 and 0.041 mV | no |
| xtrtol=2 with KLU | 0.74, 0.81, 0.72 | 0.011, 0.037, 0.027 mV | no |
| xtrtol=2, chgtol=5e-15, KLU | 0.89 at tt, 0.87 at ss_1v08_m40c | 0.012 and 0.014 mV | no |
| method=trap with KLU | 0.71, 0.80, 0.70 | 0.020, 0.024, 0.038 mV | no |
| bypass=1 | same iterations and points | none | no |
| bit drivers of the logic replaced by the bridge behind 2 kohm | 0.99 of KLU alone | 0.0008 mV | no |
| KLU | 0.91 at tt, 0.94 at ss_1v08_m40c | 0.0005 mV | yes |

- With xtrtol=7 the stage's own output 0.2 ns before ph2 falls moved by only 0.04 to 0.05 mV; the rest of the move arose in the next stage's switch-off between ph2's fall and its held sample. A smaller largest step did not help, so the error is made at the edges. Every setting that cut the points moved that held sample by more than a sixth of a step, and chgtol, which sets the tolerance of the small logic charges, buys back the accuracy only with the points. xtrtol is read as a whole number (1.5 gave the results of 1). The stage records therefore keep trtol at 1 and take KLU alone, about 8% less CPU time, short of the 0.6 we aimed at.
- The other benches were cut instead. The ota, loop and noise benches solve the phase-2 network alone (bias, OTA, array, bootstraps and next stage) from one network period of their own, in 12 to 26 s of CPU a run against 197 to 285 s, with no whole-stage period (Benches). The thresholds bench searches both thresholds by bisection in bench logic, 22 periods a run instead of 46, with KLU and xtrtol=2, which moved the thresholds by at most one bracket step of 0.125 mV and the decision margin by 3 ps at tt_1v20_27c and ss_1v08_m40c (xtrtol=7 moved the margin by 27 ps at ss_1v08_m40c). The model's whole-stage run has two warm-up conversions instead of four and no idle conversion at its end (30 periods), and the calibration bench runs only the warm-up and the 12 steps (14 periods) instead of 33. Over 8 conversions at tt_1v20_27c, ss_1v08_m40c and ff_1v32_m40c the step fit, dither ratio and hold gain moved by under 0.013 mV with two warm-up conversions; one record residue near the lower threshold moved by 0.026 mV at ss_1v08_m40c, where a control run with six warm-up conversions agreed with two within 2.2 uV, so the run with four was the odd one. The planted fault dac_choice fails a row of the model bench at tt_1v20_27c alone (model_agreement_typical, 49.7% FS with the fault), so its run costs one model run instead of four. The offset bench reads conversions 4 and 5 instead of 10 and 11 (one sample gave the same offset within 0.2 uV), and the start-up bench stops at 1.36 us instead of 1.8 us.
- In the last clean-clone run the calibration's phase-2 network of mismatch sample 4 (seed 1, tt_1v20_27c) failed gmin stepping, true gmin stepping and source stepping at one operating point, and ngspice found it by its transient operating point: 505 s of CPU against 13 to 24 s for the other eleven runs, with figures like the others (DAC estimate ratio 0.252, SNDR 65.1 dB). The bench's time-out covers it; why that sample's point is hard has not been looked into.
- With the shorter schedule the calibration's whole-stage run of mismatch sample 8 (seed 1, tt_1v20_27c) stopped on 'timestep too small' at vrefp as phase 2 of its tenth conversion started, in a whole signoff run before the last clean-clone run. The same deck stopped at the same point with the default solver instead of KLU and with itl4=40, and ran through at reltol=1e-3 (118 against 75 s of CPU). The model's extraction now runs a whole-stage deck that stops on 'timestep too small' once more at reltol=1e-3 and says so in its log; sample 8 then gave a DAC estimate ratio of 0.260 and 65.1 dB of SNDR.
- The subadc bench runs the clock generator and the input bootstraps with the comparators, so that the plates and clocks are the stage's. It now searches both thresholds in one transient with the thresholds bench's search logic in d_cosim (without the dither LFSR), upper and lower conversions in turn after two at zero input, ten a threshold over 150 +- 128 mV, which leaves a 0.25 mV bracket; a threshold outside that window fails the bench. A sample simulates 1081 ns (22 clock periods) instead of eighteen 125 ns transients at reltol=1e-4, and took 41 to 49 s of CPU at the four corners against about 220 s (signoff sim, no mismatch, schematic). It runs gear at reltol=1e-3 with KLU, xtrtol=7 and a 2 ns print step, which gave the same thresholds at the four corners, within 0.06 mV at tt_1v20_27c of a 12-step run of the former bench at reltol=1e-4. reltol=2e-3 moved both thresholds by 0.5 mV at ff_1v32_m40c and was not kept.

## Array layout

layout/array.tcl draws the array and its switches from the kit's generators and writes build/layout/array.gds (`make layout`). The 156 units form a core of 13 rows by 12 columns, six columns a side, inside one ring of 54 dummies whose plates are both on vss. The switches sit in one row under the core and the two summing-node clamps above it. The whole cell is 135.5 x 186.1 um (25,210 um2), of which the capacitors with their dummy ring take 120.6 x 129.3 um.

The positive half is drawn below, outer column first; rows 7 to 12 repeat rows 5 to 0, and the negative half is its mirror image about the middle of the array.

```
row 0   F F F F F F
row 1   X M P X M P
row 2   X M X P X M
row 3   F X P X M X
row 4   X P X M X P
row 5   X X M X P X
row 6   F 1 P 2 M 3
```

F is Cf, X Cx, P CD+, M CD-, and 1 to 3 the dither units. `make picture` redraws doc/array.png from the GDS.

- Every group is symmetric about the middle row and between the two halves, so a linear gradient in either direction cancels in each group, and the two halves of each differential capacitor see the same surroundings. The odd unit of each odd group sits on the middle row.
- Every DAC and dither unit sits inside the outer ring of the core, so all eight of its neighbours have M on their top plates. The 23 edge places of a half, which see a dummy on one side, take the 15 Cf units and 8 Cx units.
- CD+ and CD- are interleaved with Cx, and the dither units sit between the DAC units of the middle row with Cx above and below them.
- M runs on TopMetal2 only: a 2 um strap over each column, joined to its unit by TopVia2, and a bus a side over the top dummy row. The straps continue over the bottom dummy row, so every active unit has a strap across both of its horizontal gaps.
- Plate b leaves each unit through a Metal5 tab into the gap below it, where Via4 can sit 0.95 um from the MIM (the kit wants 0.81 um), then a Metal4 riser under the plate and a Metal3 track for each group and row. The tracks run under the bottom plates and cross the gaps between columns under Metal4 strips on vss, so no plate-b wire sees M. Beside the core each group's track lands on a Metal4 collector that turns under the core into a leg over the switches.
- The switches are single-finger devices with guard rings, NMOS towards the outside and PMOS towards the middle.

The extraction (`make pex`) gives every unit between 0.64 and 0.66 fF of wiring to M beyond its MIM: 0.654 fF for a CD+ unit, 0.656 fF for CD-, 0.652, 0.652 and 0.660 fF for the three dither units and 0.642 fF for Cx. The array's own configuration (signoff/array.toml) holds the extracted mean DAC capacitor over 15 times the mean dither capacitor within 0.1%, without mismatch:

| corner | DAC to dither error (extracted) |
|---|---|
| tt_1v20_27c | 0.00057 % |
| ss_1v08_95c | 0.00015 % |
| ff_1v32_m40c | 0.00072 % |

With the array extracted and the rest of the stage schematic, the stage benches give:

| bench, corner | figure | extracted array | schematic with wire estimates |
|---|---|---|---|
| capacitors, tt_1v20_27c, no mismatch | DAC to dither error | 0.00057 % | 0 % |
| | delta | -0.0014 % | 0 % |
| | Cx to DAC error | -0.020 % | 0 % |
| capacitors, tt_1v20_27c, 20 samples from seed 1 | delta, 3 sigma | -0.062 % | -0.076 % |
| | DAC to dither error, 3 sigma | 0.229 % | 0.209 % |
| | Cx to DAC error, 3 sigma | -0.091 % | 0.117 % |
| settling, tt_1v20_27c | settling error | 0.0009 % | 0.0007 % |
| | small-residue settling error | 0.0027 % | 0.0031 % |
| settling, ss_1v08_m40c | settling error | 0.0056 % | 0.0039 % |
| | small-residue settling error | 0.010 % | 0.010 % |
| loop, ss_1v08_95c | phase margin | 87.5 deg | 88.1 deg |
| | common-mode phase margin | 54.1 deg | 54.4 deg |
| noise, ss_1v08_95c | input-referred noise | 176.0 uVrms | 175.4 uVrms (earlier run, see Benches) |

The mismatch samples draw differently in the two views, because the extracted netlist orders the units differently, so the 3-sigma figures compare only as spreads. At ss_1v08_95c the extracted array puts 6.08 pF on each summing node and its unit measures 66.5 fF.

The other benches that hold the array ran once on the extracted view at tt_1v20_27c: ota (71.5 dB of DC gain), offset without mismatch (0.00 mV), startup (149.1 ns), thresholds (-3 and +3 mV, 194 ps of decision margin) and stage (83.1 dB SINAD at 2.94 mW). The 200-conversion stage_typ, which draws its stage the same way as stage, was not run.

- The first DRC of the layout failed pSD.i and pSD.j at 46 places, one at every switch. The devices had been drawn with their gate contact on one end only, and the generator then leaves too little implant between the gate and the guard ring at the other end. Every device now has both contacts, and the unused pad is stretched over the ring to Metal2's minimum area.
- The first LVS found each dummy of the outer columns on a net of its own: their Metal5 bridges stopped 0.1 um short of the plate above. Fixed in the script.
- The noise bench read the unit capacitance from @c.xarray_ac.xcxp01.c1, which the extraction renumbers. It now measures one unit capacitor of the array's size by AC at the end of the same run, the same value it read before.

## Benches

- In the small-signal benches, M and the CMFB node held at their transient values left the loops open at DC, and the op railed both outputs near vdd (dc gain read 47 dB instead of 73 dB). M's differential and the CMFB node are now trimmed through the hold inductors so that the outputs land where the transient left them; the trim acts at DC only.
- A trim on the CMFB node without a clamp found a second operating point with the node above vdd, where a phi1 switch of the common-mode feedback conducts into vbp and the bias collapses. The trim is now clamped 0.2 V inside the rails.
- The 1 GH hold inductors with the trim active failed the transient's first timepoint, so the trim is switched on only after the transient.
- ngspice's .save list of a deck also applies to .noise, which then produced no vectors. The noise bench saves everything before its noise analyses.
- The next stage was a minimum-length transmission gate onto 15 Cu. Near mid-rail at 1.08 V and -40 C it lagged the output by 5 to 24 mV depending on its voltage, while the settling bench's full-scale residues sat where one of its devices is fully on. The benches now give the next stage its real input network: 15 unit capacitors a side, bootstrapped input switches and plate-a clamps that open on ph2's fall, the switches three gate delays later. The stage and settling benches read the voltage across its capacitors 3 ns after ph2 falls.
- With the next stage's plates floating in phase 1, the small-signal benches' operating point found no solution at ss_1v08_m40c. 1 Tohm from every node to ground (rshunt) gives them one.
- With three bootstrapped gates on 1 GH hold inductors, the small-signal benches' transient stopped at its first steps at three corners ('timestep too small' at vdd, vrefp or vcm). At 1 GH the holds let M float once the transient started, so the loop closed through Cf while the network's OTA sat railed from its operating point. The holds are now 1 uH during the transient and 1e15 H for the small-signal analyses, and that transient runs at reltol=1e-4, because at 1e-3 it stopped at the first clock edge at ss_1v08_m40c.
- The noise bench integrated the phase-2 noise at the OTA output up to 10 GHz. It now reads the next stage's held sample behind its real switches and takes out every per-source entry of the next stage's own devices, which is that stage's kT/C (41 uV input-referred at ss_1v08_m40c).
- At 1 kHz about half of the held sample's noise density is the gate-current shot noise of the input pair (entries igs and igd) integrating on M, which floats in .noise. In the stage M is reset every cycle, so this part is overstated; it is kept in the figure (up to 70 uV input-referred from 1 kHz to 100 kHz at ff_1v32_m40c).

- With the comparators on rail-switched units (Comparator and sub-ADC) the held operating point of the small-signal benches failed: the OTA and loop benches at tt_1v20_27c and ff_1v32_m40c, and the noise bench at all four corners. That point solves the transient's copy of the stage too, at DC in phase 1 with floating plates and bootstrapped gates. Swapping the old and new cells one at a time at tt_1v20_27c showed the new sub-ADC in that copy as the cause; nodesets on the new plates and the network's sub-ADC copy replaced by its gate load did not help. 1 Gohm in place of 1 Tohm from every node for that point converged at tt_1v20_27c and ss_1v08_95c but not at ss_1v08_m40c, and at ff_1v32_m40c the transient's own operating point failed as well. With the lift units back and the four gates of hold, the held point still failed at ss_1v08_m40c and ff_1v32_m40c with 1 Gohm. The held point is now solved with the transient's stage unpowered (the network has a supply of its own, and the stage's supply is set to 0 after the transient) and with 1 Gohm from every node. Unpowered with 1 Tohm it still failed at tt_1v20_27c (OTA and loop benches) and ff_1v32_m40c (noise bench); with both, those three converged (one-off runs).

- The noise bench's phase-1 AC finds no operating point at ss_1v08_95c on the schematic array, with or without the wire estimates and with the deck from before the unit probe alike: gmin stepping, source stepping and the transient operating point all fail, so the run gives no figure. With the extracted array the same deck converges (176.0 uVrms). The cause has not been found; the 175.4 uVrms of the schematic comes from an earlier run of the bench.

- The calibration bench runs the model with the logic in Verilator. With the clock made by a delay in the testbench, Verilator's timing scheduler took about a third of the run time, so benches/calibration_main.cpp toggles the clock instead and the testbench has no delays. The build uses -O2 rather than Verilator's default -Os, which took about a third longer.
- The first delayed-dither tap is near zero, because every capacitor is reset for 24 ns (design review, finding 8), so its error is not taken relative to the tap alone. The bench prints 100 |estimate - tap| / max(|tap|, 3 sigma), where tap is the model's own first tap from its capacitor values and residues, and sigma is the spread of an estimate averaged over the three dither bits: the rms backend code over the calibration divided by the dither weight and by the square root of three times the number of conversions. The testbench keeps the code's sum of squares over the same window as the logic.
- The calibration record is 16384 conversions with 1559 sine periods (1.903 MHz). 1559 is prime, so the sine takes exactly one bin and no window is applied. SNDR counts every bin but DC and the signal's, and SFDR is the signal over the largest of them. The testbench also rebuilds the output with the nominal weights (4096 codes for q, 4096/15 for each dither bit and no delta), which gives the spectrum before calibration.
- In make cal the backend code of the d_cosim window is made in the deck from the next stage's held sample, one behavioural source a bit into adc_bridges with a single threshold. The next stage holds conversion n from ph2's fall until phase 2 of conversion n+1 starts, after CLK rises, so the code is steady when the logic reads it on that rise. The post script checks this: it compares the code just before each CLK rise with the one quantized from the held sample 3 ns after ph2's fall, and fails on any difference.
- tests/cases/noise_sources_raw.txt and noise_garbled_raw.txt are hand-written inputs of about 1 kB in ngspice's ASCII raw format, for the tests of the noise reader; they are not simulation output.

- The ota, loop and noise benches and the model's network took their phase-2 operating point from a 400 ns transient of the whole stage, and the held copy of the network contained the clock generator, decoder and sub-ADC. It cost 200 to 290 s of CPU a run and failed whenever those cells changed (design review, case 25). The network is now the bias, OTA, array, input and VCM bootstraps and the next stage's input network alone. Copies of the clock generator's last stages drive its phase lines, and gates of the decoder's output sizes drive the dither lines. It runs one phase 1 into phase 2 on its own, is then held and solved as before, and takes 12 to 26 s of CPU a run (signoff sim, extracted array, four corners). DC gain, both phase margins and the noise moved by at most 0.09 dB, 0.17 degrees and 2.4 uVrms.
- The first such transient left Cx plate b on the 1 Tohm shunts at 0.25 V. Its step onto VCM kicked VCMI, and M's common mode came out 96 mV high at tt_1v20_27c. Plate b now starts on VCM.
- The CMFB node starts each network transient with the charge of the stage's periodic state. Centred on vbp, this start found the collapsed-bias point at three corners, so it is limited to 0.3 V about vdd - 0.55 V. The 2% check of the held point also passed a tail of zero in one broken run, so the benches now also fail a transient that leaves M outside 0.1 to 0.7 V or the tail outside 0.5 to 2.5 mA.
- Hold inductors of 1e15 H during the network's transient let the solver run away (M at 4.8 V within 0.3 ns at ss_1v08_95c). They are 1 uH in the transient and 1e15 H after it.
- The capacitance on M was read with the CMFB node held at its phase-2 value, where the open common-mode loop railed the outputs (0.13 V at tt_1v20_27c). It is now read at the phase-1 common mode: 5.70 against 5.61 pF at tt_1v20_27c and 6.89 against 6.14 pF at ss_1v08_m40c (noise and model benches, extracted array).
- The 1 Gohm shunts of the old held point added low-frequency noise to the held sample, 2.3 uV of 126.9 uV at tt_1v20_27c, where the old bench's comment had estimated under 1 uV. The new network needs no shunt.
- M's common mode follows VCMI, which settles over several periods. One network period leaves M 1.6 mV under its eight-period value at ss_1v08_m40c and the DC gain 0.09 dB low (72.01 against 71.96 dB for 28 against 10.5 s of CPU); one period is kept.
- The network's bias is no longer trimmed to the stage's tail, because there is no stage tail to match. A tail 8.2% low moved the model's residue error by 0.0014% FS at tt_1v20_27c (model bench).
- The capacitor bench drove the p and n plates of a group in phase, so a coupling from a negative-side plate to mp added to the group where the differential transfer subtracts it (design review, case 21). The negative plates are now driven in antiphase, switched as for q = +1, and the reader takes the signed charge on each summing node and fails on an in-phase drive. Each reading on one side fell by exactly twice the couplings the extraction lists. Delta moved from -0.0014% to -0.0105% and the array's DAC-to-dither error from 0.0006% to 0.0189% (capacitors bench, extracted array, tt_1v20_27c, no mismatch), and the model bench then gave 0.0077% FS instead of 0.0207% at tt_1v20_27c, its step fit now agreeing with the differential capacitor values.
- The start-up bench measured settling against each waveform's own last value, so a start into a latched state would have passed (design review, case 22). No time is now taken unless the output common mode at the end of the last phase 1 is within 10 mV of the stage's VCMO node and the last tail current within 2% of its design value. The tail's design value is solved at each corner from a copy of the bias and OTA with their inputs at VCMI and the switched-capacitor feedback replaced by its DC equivalent, because the working tail runs from 7% under to 1% over the 1.2 mA of the mirror ratios. The run stops at 1.36 us, which covers the row's 1000 ns and three periods after it.
- The first cut judged the common mode at the end of phase 2 and failed the stage at tt_1v20_27c: it ends phase 2 10.9 mV under VCMO there, 8.3 mV at ss_1v08_95c, 5.7 mV at ss_1v08_m40c and 8.7 mV at ff_1v32_m40c (startup bench, extracted array), while in phase 1, where the loop holds the shorted outputs, it sits 0.1 to 4.4 mV from VCMO (3.7 mV at tt_1v20_27c). A one-off run at tt_1v20_27c with the CMFB nodes saved splits the 10.5 mV into 5.3 mV of cmfb-to-vbp offset that the OTA's current balance needs and 5.2 mV that the switched capacitors gain in phase 2, most likely the charge of the 4/0.3 um CMFB switches. It is a common-mode offset that the next stage's own clamps take out, so the landing is judged in phase 1 and the phase-2 level is printed beside it. Balanced switches or larger Cs and Cm would reduce it; none was tried.
- ngspice keeps a single Icarus simulation a process. A second d_cosim instance logs that its VVP simulation has already run, ends up with no ports, and ngspice reports it only as a warning. The thresholds bench therefore runs the dither LFSR and its search in one wrapper.
- The threshold search comes within 0.06 mV of each threshold, where a decision at ss_1v08_m40c ends 954 to 967 ps after phic, after phi2 rises (Known hazards kept). The staircase's nearest step had been 0.69 mV away. The decision margin is therefore taken over the search's inputs at least 0.5 mV from their threshold, and the slowest decision of all is printed beside it.

## Input-referred noise (row input_noise)

The first stage gave 201.5 uVrms at tt_1v20_27c and 216.3 uVrms at ss_1v08_95c against 200 (noise bench, schematic), with the phase-2 noise integrated at the OTA output up to 10 GHz and 4.2 to 7.6 pF on each summing node, most of the OTA's share of it Cf multiplied by the phase-1 diode reset. The bench now reads the phase-2 noise at the next stage's held sample, behind its real switches, and takes out the next stage's own noise. The sampled part is still kT times the capacitance on M, read at 1 MHz in phase 1, referred to the input through Cx.

With the pairwise reset and that reading, the figure was 193.3 uVrms at ss_1v08_95c, 191.0 at tt_1v20_27c, 190.5 at ff_1v32_m40c and 154.2 at ss_1v08_m40c: met, with no margin. At ss_1v08_95c the input pair's gate capacitance gave 1.3 pF of the 5.6 pF on M, and the pair's flicker noise was 46 uV of the held sample. Both scale with the pair's area in opposite directions, and the two balance near 63 um2 of gate per device.

Attempts:

1. Unit capacitor from 50 fF to 80 fF (cap_cmim 7.25 um square), next-stage copy scaled with it, on the diode-reset OTA. Noise met at the three other corners (183.0 uVrms at ss_1v08_95c, 167.4 at ss_1v08_m40c, 159.3 at ff_1v32_m40c), but settling failed at ss_1v08_m40c (2.67%, residue 0.785 Vref instead of 0.85) and reached 0.23% at ss_1v08_95c. The long phase ended 13 mV below the short one, so the larger load let the output drift during phi2; the output reset also left 17 mV of the previous residue. Reverted to 50 fF.
2. Input pair from 600 to 360 um (72 um2 of gate each). 189.6 uVrms at ss_1v08_95c, 185.7 at tt_1v20_27c, 182.2 at ff_1v32_m40c, 151.3 at ss_1v08_m40c, with 5.1 pF on M at ss_1v08_95c. Kept, but short of margin at ss_1v08_95c.
3. Unit capacitor from 50 fF to 60 fF (cap_cmim 6.3 um square in the array and in the benches' next stage), on the pairwise-reset OTA with the 360 um pair. 175.4 uVrms at ss_1v08_95c, 171.6 at tt_1v20_27c, 167.3 at ff_1v32_m40c and 139.2 at ss_1v08_m40c. Settling stays at 0.002 to 0.004%, so the OTA was not scaled with it. Kept.

At ss_1v08_95c the held sample carries 133 uV input-referred, and 124 uV once the next stage's own 47 uV are taken out. Of it the input pair's channel noise gives 68 uV, the first-stage loads 52 uV, flicker noise 52 uV, the DAC capacitors' VCM switches 48 uV and the pair's gate noise 37 uV. The DAC share is high because the bench's idle decision leaves both DAC capacitors on VCM through their 2 kohm gates.

## Known hazards kept

- The decoder has no latch of its own for q. The comparator outputs return to zero in phase 1 and hold the decision from phic until phase 1 starts again, which covers phase 2 at every corner (compare_reset_ps in the clockgen bench). A decision 0.1 mV from a threshold can still end after phi2 rises at ss_1v08_m40c; the DAC plate then stays at VCM until it arrives, and charge conservation makes the final residue independent of that path.
- In a one-off run of the bootstrap with its input switch at ss_1v08_m40c (schematic, not kept as a bench), the on-resistance was 51 to 72 ohm over 0.35 to 0.85 V. That is within the 100 ohm budget but flat only within 17% rather than 10%, because the switch's body stays at vss and its threshold rises with the source voltage. The stage's SINAD includes its effect.

## Whole-stage SINAD at the slow corners (row function, met)

The stage bench (64 conversions, schematic with wire estimates, noiseless) first gave 79.3 dB at tt_1v20_27c and 75.4 dB at ff_1v32_m40c but 55.2 dB at ss_1v08_95c and 40.1 dB at ss_1v08_m40c. At ss_1v08_m40c the fit residual was 6 mV rms at the output and followed the residue: about +10 mV near +0.1 V, -10 mV near -0.1 V and of the other sign near plus and minus 0.4 V. Its cause was the output common mode still moving when ph2 fell, read through the next stage's transmission gate, whose lag depended on its voltage (see OTA and bias, and Benches).

Attempts:

1. phi2 (and with it the Cx plate-b switch to VCM) delayed by 0.7 ns behind the comparator clock, four long-gate inverters in the clock generator. SINAD at ss_1v08_m40c stayed at 40.5 dB, settling there rose to 0.31%, and the stage run at ss_1v08_95c stopped with 'timestep too small'. Reverted.
2. Comparators on their own sampling capacitors, phase 2 started after the slowest decision and ended correspondingly later. The thresholds bench gave -3 to +3 mV at the four corners, and the stage bench 40.9 dB at ss_1v08_m40c, 55.6 dB at ss_1v08_95c, 80.6 dB at tt_1v20_27c and 75.1 dB at ff_1v32_m40c. Kept, since it removed the threshold error; the SINAD needed the residue path fixed.
3. Phase 2 started at VCMO (outputs and first-stage outputs shorted pairwise in phi1, common-mode loop running through phi1), the summing nodes shorted across on phi1e, and the bench's next stage given its bootstrapped switches and bottom-plate sampling. 83.7 dB at tt_1v20_27c, 83.5 dB at ss_1v08_95c, 83.1 dB at ss_1v08_m40c and 83.2 dB at ff_1v32_m40c (schematic array). The fit residual is 38 to 41 uV rms at every corner, the 13-bit backend's quantization, and no longer follows the residue (its correlation with the residue is under 0.001, with the previous residue 0.03 to 0.14 over 64 conversions). Kept; the row is met.

## Settling at ss_1v08_m40c (row settling_error, met)

When phase 2 first waited for the slowest comparator decision, the settling bench at ss_1v08_m40c gave 0.117% against 0.1% (schematic); it had given 0.037% before. The 25 ns phase ended 0.6 mV above the 200 ns phase, because the held sample depended on the output common mode, which was still moving when ph2 fell (design review, finding 14), so any shift of the phase edges moved it.

Attempts:

1. Phase 2 started 0.66 ns later than before, with its end unchanged: 0.37% (with the CMFB node started where the earlier netlist's operating point put it; 1.25% where the operating point put it higher, because VCMI then recovers over microseconds).
2. Phase 2 ended later by the same amount, so it keeps its 24.2 ns: 0.145%.
3. Comparator output buffers and a 50 ps longer decision wait, phase 2 still 24.2 ns: 0.117%.
4. Phase 2 started at VCMO (attempt 3 of the section above): 0.0039% (schematic array) and 0.0055% (extracted array); the small-residue steps give 0.0041%. The row is met.

## Crossings

`make crossings` runs each block's shortest bench at the corners that the signoff corners keep apart, with the array extracted and the rest schematic: ss_1v08_m40c, ff_1v08_95c (fast and hot at the low supply, best-case passives), ss_1v08_95c_bcs (slow transistors with best-case passives) and ff_1v32_m40c_wcs (fast transistors with worst-case passives). The corners are in benches/crossings.toml. The sub-ADC and capacitor rows ran with 20 mismatch samples (seed 1) at each of them.

The rows below come from the first whole `make crossings`, before the comparators fired four gates into the hold (Comparator and sub-ADC) and before the held operating point of the small-signal benches changed (Benches); they were not run again.

| bench: figure | ss_1v08_m40c | ff_1v08_95c | ss_1v08_95c_bcs | ff_1v32_m40c_wcs |
|---|---|---|---|---|
| clockgen: order margin, ps | 109.6 | 70.5 | 113.3 | 39.8 |
| thresholds: upper / lower error, mV | +3 / -3 | +3 / -3 | +3 / -3 | +3 / -3 |
| thresholds: decision margin, ps | 149.8 | 284.1 | 299.8 | 182.3 |
| subadc: threshold sigma upper / lower, mV | 8.6 / 8.8 | 18.8 / 17.1 | 11.5 / 10.9 | 17.2 / 17.1 |
| capacitors: sigma of delta / DAC to dither / Cx to DAC, % | 0.020 / 0.059 / 0.031 | 0.020 / 0.058 / 0.031 | 0.020 / 0.059 / 0.031 | 0.020 / 0.059 / 0.031 |
| ota: DC gain, dB | 72.1 | **58.0** | 65.5 | 75.4 |
| loop: phase margin / common-mode margin, deg | 98.2 / 58.9 | 77.7 / 54.8 | 81.8 / 48.7 | 91.3 / 64.3 |
| noise: input-referred, uVrms | (see below) | **206.1** | 196.8 | 150.4 |
| settling: full-scale / small error, % | 0.0055 / 0.0041 | 0.0047 / 0.0024 | 0.0027 / 0.0049 | 0.0031 / 0.0014 |
| startup: time, ns | 399.1 | 149.1 | 199.1 | 99.1 |

- The noise bench's phase-1 operating point failed at ss_1v08_m40c: the input switches' bootstrapped gates float in phi1, as the VCM switch's gate does in phi2, and with the comparators' own switches on them gmin, source stepping and the transient start all failed. The noise bench now holds them at their values late in the stage's phase 1 for that analysis (139.4 uVrms at ss_1v08_m40c). With that hold in the network the OTA and loop benches share, the OTA bench's operating point failed at ff_1v08_95c and ss_1v08_95c_bcs although the hold is open there (1e15 ohm); the hold now sits in the noise bench alone, and the OTA bench gives 58.0 dB at ff_1v08_95c again.
- The comparators' threshold spread grows from 12 mV sigma at tt_1v20_27c to 17 to 19 mV with fast transistors, so 3 sigma reaches 63.6 mV (upper, ff_1v08_95c) and -62.5 mV (lower, ff_1v32_m40c_wcs) against the 50 mV budget; the locked rows draw mismatch at tt_1v20_27c only, where they are met. The plan's redundancy allows 90 mV before the residue with full dither leaves the backend's range, so these thresholds take most of the margin kept for the OTA offset. The rail-switched units (Comparator and sub-ADC) brought the worst to -40.9 mV at ff_1v32_m40c_wcs in a run of the subadc bench at the two fast crossings, but were not kept.
- Two more figures miss their limits where fast transistors meet the low supply and high temperature, and stand in signoff/pending. The OTA's DC gain is 58.0 dB at ff_1v08_95c against 60, and the noise there is 206.1 uVrms against 200. The operating point of the OTA bench there (one-off run with the device values printed) shows the cause of the gain: the first-stage outputs sit at the output drivers' gate-source voltage, only 0.294 V with fast transistors at 95 C, and the NMOS cascode and load below them need more. The cascode runs in triode (0.109 V across it against 0.181 V of saturation voltage, gds 2.3 mS against gm 6.6 mS) and the loads sit at the edge (0.185 against 0.191 V). The remedy is more room at that node, for instance narrower output drivers that need more gate voltage, or lower-saturation loads; it moves the output pole and the slow-corner headroom, so it needs every corner run again and is left for a later change. The noise miss has not been analysed; the loads' noise reaching the output through a cascode in triode is the first suspect.

## Model

The model is the real-number stage in model/stage_model.sv, built on the state recursion of the HDC fixed feedback note (Section 4.3) with our capacitor values: Cp is 1 Cu with plate b swung by a full Vref, where the note's is 2 Cu. bazmdac/model.py extracts its parameters at the corner from the capacitor bench (extracted array), a short .op of the reset switches, one whole-stage transient and the phase-2 network at held points. The model bench (benches/model_bench.py) then runs 16 conversions of the whole stage against the model, with the transistors' own decisions (design review, finding 3). Its figures below are from `signoff sim` of the bench with the array extracted and the rest schematic, noiseless.

| corner | residue error, % FS | hold gain | DAC to dither ratio over the capacitors' | where q turns to +1 | CPU of the bench |
|---|---|---|---|---|---|
| tt_1v20_27c | 0.021 | 0.99544 | 1.0002 | 151.5 mV | 2.2 min |
| ss_1v08_95c | 0.016 | 0.9964 | 1.0001 | 150.5 mV | 1.7 min |
| ss_1v08_m40c | 0.023 | 0.99609 | 1.0003 | 150.5 mV | 3.5 min |
| ff_1v32_m40c | 0.017 | 0.99501 | 1.0003 | 152.5 mV | 3.1 min |

The record's samples 1 mV apart from 149 to 156 mV put one sample within 0.5 mV of where q turns at every corner, and its residues run from -0.42 to +0.42 V with both signs. The CPU column is the bench's ngspice time on one core. extract(noise=True), run once outside signoff at tt_1v20_27c on the same netlists, took 93 s of CPU and gave 172.9 uVrms of input-referred noise, against 173.8 from the noise bench.

- The first model bench gave 0.168% FS at tt_1v20_27c against 0.2, and the step fit on the extracted stage showed the input, DAC and dither steps all 0.5% below what the capacitors and the open-loop gain give (stage gain 1.9878 against 1.9975). In the conversion with the largest error (vin 0.149 V) the model matched the voltage across the next stage's capacitors within 0.13 mV until that stage's own bootstrapped switches opened, 0.2 ns after ph2 fell. Their charge then lands on its floating plates and moves the voltage across its capacitors by -0.45% of the residue (0.41735 to 0.41547 V in one conversion), while the charge on its plate a stays. That is the sample the stage benches and the backend codes read, so the model now scales its residue by a hold gain, the slope of the held sample against the output the next stage tracked 0.2 ns before ph2 fell, taken on the 12 step conversions. With it the figure is 0.021% at tt_1v20_27c. The stage itself is unchanged, because the error belongs to the bench's copy of the next stage and the fitted weights of the SINAD benches take it up.
- The held operating point of the phase-2 network needed source stepping for every operating point at ss_1v08_m40c, where nine gain points cost 392 s of CPU and the whole bench 7.5 minutes. The gain is now taken at five swings (-0.6 to +0.6 V), and the held point is printed and checked at the two ends only, because every AC run solves its own operating point.
- The network is solved without a transient of its own: the whole-stage run ends on an idle conversion with the network's bits (dither 1 0 1, s = 1, q = 0), and the values at the end of its phase 2 are held for the network. The input common mode and the tail current of the held point stay within 2% of the transient's at both ends of the swing, as the small-signal benches require.
- The reset residues are largest at ss_1v08_m40c, where the DAC capacitors' VCM switches have 1.7 kohm and leave 5.3e-5, and the dither capacitors' 3.7e-6. At ss_1v08_95c they are at most 5.9e-7, and at the two other corners below 1e-14. The first delayed-dither tap is therefore at most 4e-6 of the dither weight (ss_1v08_m40c), as design review finding 8 expects.

## Calibration (rows dac_estimate, dac_estimate_mismatch and sndr, met)

The calibration bench takes the model's parameters from the block benches at the corner (bazmdac/model.py, extract() with the noise), runs the model with the logic for 2^26 conversions of the 1.9 MHz, -1 dBFS sine with that noise added, and reads a coherent record of the corrected code. Figures from `signoff sim signoff/bazmdac.toml calibration` at each corner (the tt_1v20_27c run with its 8 mismatch samples, seed 1), model:

| corner | dac_error_ratio | sndr_db | sfdr_db | tap_error_pct |
|---|---|---|---|---|
| tt_1v20_27c | 0.261 | 64.70 | 80.6 | 30.9 |
| ss_1v08_95c | 0.261 | 64.63 | 83.0 | 35.4 |
| ss_1v08_m40c | 0.261 | 66.24 | 80.3 | 35.9 |
| ff_1v32_m40c | 0.302 | 64.85 | 80.4 | 27.4 |
| tt_1v20_27c, 8 samples | 0.313 to 0.364 | 64.53 to 65.04 | | |

- Before calibration (nominal weights) the same record gives 56.0 dB of SNDR and 61.7 dB of SFDR at tt_1v20_27c. The delta of the array is near zero without mismatch (-1.4e-5), so the ratio's denominator is the floor of 3e-4 and the figure is the estimate's own spread, about 9e-5.
- The first runs with mismatch failed in 5 of 8 samples at tt_1v20_27c: the held phase-2 network's tail differed from the stage's by up to 11% at a held swing of -0.6 V, against the 2% the held point must keep. The network is a second instance of the OTA and its bias, which draws its own mismatch, and the stage's tail itself spread from 1085 to 1257 uA over the samples. The network's bias current is now scaled until its tail carries the stage's (benches/model_network.sp), which brought sample 1 from 1111.8 to 1215.2 uA against 1215.2, and every sample then passed.
- The stretch row dither_tap is not met and cannot be with this definition. Every capacitor is reset for 24 ns, so the model's first tap is at most 1e-8 of the dither weight at three corners and 3.7e-6 at ss_1v08_m40c, while the estimate over 2^26 conversions spreads by about 3.6e-4 of it. The error is therefore the estimate's own scatter over three times its spread, about 27% on average for a zero tap, and 27 to 36% in these runs. The logic applied no tap in any run, which is what design review finding 8 asks.

- In the first `make cal` the logic in d_cosim counted no cycle with q not 0 over 32 conversions of the sine. It read dp and dm on the CLK rise after the conversion, but the comparators clear them in the next phase 1, before that rise, so both were always low there (record of the run at tt_1v20_27c, transistors with the extracted array). The deck's backend now registers dp and dm on ph2's fall, as it takes the residue there, and the logic counted 22 of 32 conversions with q not 0, with the codes it read equal to the held samples. The model registers its decisions with its code, so the model, logic and calibration benches were not affected.

## Calibration logic

- The first cut of the calibration logic synthesises to 16,863 cells (207,000 um2, 1,125 flip-flops) on the typical library, far more than a correlator needs. Most of it is the sum of code squared with its digit-by-digit root, five saturations at the divider's output, the 50-bit divider and a wide correction path. The stock flow (flow/run.sh, NUM_CORES=2) spent 380 s of CPU up to global routing, 228 s of it in global routing, and detailed routing then ran 18 CPU minutes with 5,676 violations left after its first pass. That run was stopped.
- The second cut keeps the ports, the pairing and the resolution of every estimate and shrinks the datapath (doc/calibration.md). One divider with a 23-bit quotient serves all eight divisions, so no wide saturation is left. The tap test became a division, T' > floor(9 S' / T'), which needs no root, and S is summed from |code| rounded up to 8 codes, squared and rounded up to 4096, with a 10 x 10 multiplier. Each correlation sums 4096 plus or minus the code, so an accumulator's upper bits only count carries. With ABC mapping for area (ABC_AREA) the flow's synthesis gives 8,368 cells (107,900 um2, 834 flip-flops), and the logic bench and the reset test pass as before (failures = 0, unknown_outputs = 0) with the model of the model branch.
- Routed at 40% core utilisation and a place density of 0.65, this cut still left 2,368 violations after the detailed router's first pass and 1,045 after its second, all but 14 on Metal2 (shorts and spacing). They sat beside the common small cells (nand2, o21ai, a21oi, nor2) at their pin columns, while global routing used only 31% of Metal2, so the cause was local pin density and not congestion. Routing took 11.3 CPU minutes for those two passes alone, at a time when the machine was heavily loaded. One free site each side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT) brought the passes to 1,985, 542, 459, 3 and 0 violations, and pin access in global routing from 137 s to 9 s of CPU. The whole flow bench then took 11.8 CPU minutes (/usr/bin/time around signoff sim), with 0 violations, 13.59 ns of setup slack (slow) and 0.145 ns of hold slack (fast). Two free sites gave 1,775, 451, 231, 6 and 0 violations and cut detailed routing to 439 to 481 s of CPU, so the flow keeps two. The flow bench then took 10.3 CPU minutes (590.6 s user and 26.8 s system, 6.2 minutes of wall time) and gives 0 violations, 13.61 ns of setup slack (slow, hold 0.358 ns) and 0.153 ns of hold slack (fast, setup 14.42 ns); the core holds 107,900 um2 of cells in 268,700 um2 (40%). The CPU time varies by about 10% with the load of the machine.
- The flow's report_worst_slack has no corner option in this OpenROAD, so flow/report.tcl loads one library a session and is run once for each corner. That also keeps each corner's clock latency its own.
- The reset test first missed a register without a reset whose value is overwritten on the first clock, because the check started on the edge that released reset. It does catch registers that keep state: a copy with the weight registers left unreset gave unknown_outputs = 1 (the corrected code).

## Planted fault

- The first run of the planted fault late_handover did not fail the clock order row although the hand-over lead went to -84 to -203 ps. The clock bench built its list of margins with ngspice's compose, which reads '82.7 -84.5' as a subtraction and so hid every negative margin. The bench now fills its vectors element by element, and the fault fails the row (-128 ps at tt_1v20_27c).
- The planted logic fault code_paired_late pairs each code with the bits of the conversion before it. On a patched copy the logic bench gave failures = 23 (every case fails its gain, delta or tap checks) against 0 on the clean copy, with both cuts of the logic, and the clean-clone run's fault check caught it.
- The planted layout fault dither_on_dac writes the first dither unit of the map's middle row as a CD+ unit. LVS of the array's own configuration catches it: the first dither group has no capacitor on either side, and CD+ has one unit too many.
- The planted fault dac_choice wires the latched s instead of its complement to the CD- drive, so both DAC capacitors serve a nonzero decision when s = 1 and neither does when s = 0. The step fit then finds a DAC step that depends on s (0.597 V of s q at tt_1v20_27c), while the model takes CD+ and CD- from the capacitor bench. On a patched copy the model bench gave 49.7% FS at tt_1v20_27c and 49.8% at ss_1v08_m40c against 0.2; the two other corners were not run with the fault. The stage benches fit a weight for s q, so their SINAD would take up such a step; they were not run with the fault.
