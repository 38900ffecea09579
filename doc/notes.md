# Design notes

Each entry is a design failure met while building the stage, with its cause and the fix. Figures come from schematic simulations in ngspice at the corner named.

## OTA and bias

- Output reset to VCMO did not hold. The common-mode loop fought the reset switches and pulled the rppd divider from 0.60 V to 0.48 V. The outputs are now reset by closing each output stage as a diode, so they sit at the driver Vgs (0.35 to 0.45 V) during phi1.
- A transmission gate between the outputs left 0.28 V differential at the end of phi1 at ss_1v08_m40c, because both devices are nearly off at mid-rail. The diode reset switches sit near 0.4 V, where an NMOS keeps 0.6 V of gate drive.
- With the output stage closed as a diode, the common-mode loop lost an inversion and latched the output common mode at 0.14 V. A PMOS switch now cuts the sense device off during phi1.
- Driving the first-stage loads straight from the switched-capacitor network was positive feedback across two stages. A PMOS sense device and an NMOS mirror invert it.
- A single 3.2 um finger mirrored against 6.4 um fingers gave 47.7 uA instead of 40 uA, from width effects. Finger widths are now equal within each mirror family.
- ngspice's per-device noise totals for the PSP models do not add up to the total; the per-source entries do, so contributions were read from those.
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

## Benches

- In the small-signal benches, M and the CMFB node held at their transient values left the loops open at DC, and the op railed both outputs near vdd (dc gain read 47 dB instead of 73 dB). M's differential and the CMFB node are now trimmed through the hold inductors so that the outputs land at their transient values; the trim acts at DC only.
- A trim on the CMFB node without a clamp found a second operating point with the node above vdd, where a phi1 switch of the common-mode feedback conducts into vbp and the bias collapses. The trim is now clamped 0.2 V inside the rails.
- The 1 GH hold inductors with the trim active failed the transient's first timepoint, so the trim is switched on only after the transient.
- ngspice's .save list of a deck also applies to .noise, which then produced no vectors. The noise bench saves everything before its noise analyses.

## Input-referred noise (row input_noise, unmet)

The noise bench gives 201.5 uVrms at tt_1v20_27c and 216.3 uVrms at ss_1v08_95c against 200 (schematic, sampled kT C from the summing-node capacitance plus .noise of the phi2 loop integrated from 1 kHz to 10 GHz). The phi2 part is 150 to 165 uV: about 50 uV of it is OTA flicker noise below 100 kHz, and the rest is thermal noise of the first stage, whose NMOS loads carry 0.8 times the pair's gm because 1.08 V leaves them no headroom. The sampled part is 120 to 140 uV, with 4.2 to 7.6 pF on each summing node (the array gives 3.5 to 4.3 pF of it and the OTA input 0.7 to 3.3 pF, most at ss_1v08_m40c).

Attempts:

1. Unit capacitor from 50 fF to 80 fF (cap_cmim 7.25 um square), next-stage copy scaled with it. Noise met at the three other corners (183.0 uVrms at ss_1v08_95c, 167.4 at ss_1v08_m40c, 159.3 at ff_1v32_m40c), but settling failed at ss_1v08_m40c (2.67%, residue 0.785 Vref instead of 0.85) and reached 0.23% at ss_1v08_95c. The long phase ended 13 mV below the short one, so the larger load lets the output drift during phi2; the output reset also left 17 mV of the previous residue. Reverted to 50 fF until the OTA has the headroom for it.

## Known hazards kept

- The decoder has no latch of its own for q. The comparator outputs return to zero in phase 1 and hold the decision from phic until phase 1 starts again, which covers phase 2 at every corner (compare_reset_ps in the clockgen bench). A decision 0.1 mV from a threshold can still end after phi2 rises at ss_1v08_m40c; the DAC plate then stays at VCM until it arrives, and charge conservation makes the final residue independent of that path.
- In a one-off run of the bootstrap with its input switch at ss_1v08_m40c (schematic, not kept as a bench), the on-resistance was 51 to 72 ohm over 0.35 to 0.85 V. That is within the 100 ohm budget but flat only within 17% rather than 10%, because the switch's body stays at vss and its threshold rises with the source voltage. The stage's SINAD includes its effect.

## Whole-stage SINAD at the slow corners (row function, unmet)

The stage bench (64 conversions, schematic, noiseless) gives 79.3 dB at tt_1v20_27c and 75.4 dB at ff_1v32_m40c but 55.2 dB at ss_1v08_95c and 40.1 dB at ss_1v08_m40c. At ss_1v08_m40c the fit residual is 6 mV rms at the output and follows the residue: about +10 mV near +0.1 V, -10 mV near -0.1 V and of the other sign near plus and minus 0.4 V, so the error is a static nonlinearity of the residue path, not memory (adding the previous residue to the fit removes nothing). The same corner also showed the comparators deciding q = 0 up to about 0.25 V of input, where the thresholds are 0.15 V, because they read a plate that was already moving (see Comparator and sub-ADC). With the comparators on their own capacitors the thresholds in the stage are within 3 mV, and the SINAD is unchanged, so the error lies in the residue path. The cause there is not found yet.

Attempts:

1. phi2 (and with it the Cx plate-b switch to VCM) delayed by 0.7 ns behind the comparator clock, four long-gate inverters in the clock generator. SINAD at ss_1v08_m40c stayed at 40.5 dB, settling there rose to 0.31%, and the stage run at ss_1v08_95c stopped with 'timestep too small'. Reverted.
2. Comparators on their own sampling capacitors, phase 2 started after the slowest decision and ended correspondingly later. The thresholds bench gives -3 to +3 mV at the four corners, and the stage bench gives 40.9 dB at ss_1v08_m40c, 55.6 dB at ss_1v08_95c, 80.6 dB at tt_1v20_27c and 75.1 dB at ff_1v32_m40c. Kept, since it removes the threshold error; the SINAD needs the residue path fixed.

## Settling at ss_1v08_m40c (row settling_error, unmet)

Phase 2 now starts after the slowest comparator decision, and the settling bench at ss_1v08_m40c gives 0.117% against 0.1% (schematic); it gave 0.037% before. The 25 ns phase ends 0.6 mV above the 200 ns phase. The other corners give 0.030% (ss_1v08_95c), 0.046% (tt_1v20_27c) and 0.049% (ff_1v32_m40c). The held sample depends on the output common mode, which is still moving when ph2 falls (design review, finding 14), so any shift of the phase edges moves it. The fix belongs to the amplifier's phase 1 reset.

Attempts:

1. Phase 2 started 0.66 ns later than before, with its end unchanged: 0.37% (with the CMFB node started where the earlier netlist's operating point put it; 1.25% where the operating point put it higher, because VCMI then recovers over microseconds).
2. Phase 2 ended later by the same amount, so it keeps its 24.2 ns: 0.145%.
3. Comparator output buffers and a 50 ps longer decision wait, phase 2 still 24.2 ns: 0.117%.

## Planted fault

- The first run of the planted fault late_handover did not fail the clock order row although the hand-over lead went to -84 to -203 ps. The clock bench built its list of margins with ngspice's compose, which reads '82.7 -84.5' as a subtraction and so hid every negative margin. The bench now fills its vectors element by element, and the fault fails the row (-128 ps at tt_1v20_27c).
