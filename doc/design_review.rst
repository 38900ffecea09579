Design review
=============

The plan went through two reviews that worked from the specification and the plan alone, and the first whole stage through a third, which ran short cases of it at ss_1v08_m40c. The table keeps every fault they showed with a failing case, what we did about it, and the run that shows the fix holds. Cases 1 to 10 come from the first review, 11 to 13 from the second and 14 to 18 from the third. Cases 19 to 25 come from a fourth review of the built stage, which ran short cases at points of the specification's range that no sign-off corner takes and a whole clean-clone run on a second machine of the same kind. Case 26 comes from a reading of the documents against the noise bench.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With Vref = 0.5 V a 0 dBFS input with full dither leaves the backend range, and at -1 dBFS the OTA offset (times CT/Cf) clips a share of parts.
     - critical
     - Vref = 0.6 V, so 0 dBFS with full dither peaks at 0.867 Vref. OTA offset under 5 mV at 3 sigma.
     - settling bench prints ``peak_residue_vref`` (project row ``peak_residue``); offset bench under mismatch (project row ``ota_offset``, also ``make mc``)
   * - 2
     - The small-signal benches put the OTA inputs at VCMO and let .op place the floating M and CMFB nodes, so .ac and .noise linearise a railed amplifier.
     - critical
     - ota, loop and noise take M, the CMFB node and the bootstrapped VCM-switch gate from a short transient at the same corner and hold them through 1 GH inductors. M's differential and the CMFB node are trimmed at DC so the outputs land where the transient left them.
     - ota, loop and noise benches print ``input_cm_v`` and ``tail_ua`` and fail when either differs from the transient by more than 2%
   * - 3
     - The model decides q from static thresholds, the transistors on a moving input, so a near-threshold sample gives residues that differ by Vref.
     - major
     - The model bench feeds the transistors' own decisions into the model.
     - model bench at every corner (row ``model_agreement``): 16 conversions with samples 1 mV apart around the upper threshold, the model fed the transistors' decisions
   * - 4
     - The backend samples on the falling edge of ph2 while the plate switches open on phi2, so buffer delays alone decide which comes first.
     - major
     - phi2e, two gate delays ahead of phi2, is the ph2 port; phi1 rises after the non-overlap gap.
     - clockgen bench at every corner (project row ``clock_order``); the planted fault ``late_handover`` takes ph2 from phi2 and must fail it
   * - 5
     - A bootstrap charged to vdd at ff_1v32_m40c drives the input switch gate near 2 V, so Vgd exceeds 1.32 V when phi1 starts.
     - major
     - The rule is 1.32 V in steady state and the kit's 1.65 V in transients.
     - settling bench prints ``bootstrap_stress_v`` at every corner (project row ``bootstrap_stress``)
   * - 6
     - One plate-b wire crossing an M plate adds 0.5 fF to a dither capacitor, a 0.33% ratio error the calibration cannot remove.
     - major
     - Layout rule: no plate-b net on or beside M, dither units with the same neighbours as DAC units, extracted ratio held to 0.1%. M runs on TopMetal2 only, and plate-b tracks cross the column gaps under Metal4 strips on vss.
     - capacitors bench on the extracted array in its own configuration (row ``dac_dither_drawn``, signoff/array.toml); the planted fault ``dither_on_dac`` must fail its LVS
   * - 7
     - One signoff pass was estimated at 140 to 210 core-minutes against 30 minutes of CI on 8 cores.
     - major
     - Sub-ADC thresholds by bisection inside one run per sample; both settling polarities in one run per phase length; the time per conversion is measured and recorded.
     - README records the time per conversion and the duration of a whole CI run
   * - 8
     - Every capacitor is reset for 24 ns, so the first delayed dither tap is near zero and its 20% stretch row divides by almost nothing.
     - major
     - The logic applies the tap only above three times its estimation spread; the calibration bench avoids the division by zero.
     - logic bench, cases ``zero_tap`` (never applied) and ``dither_memory`` (applied when present); calibration bench at every corner (stretch row ``dither_tap``, error over the larger of the tap and three times its spread)
   * - 9
     - With an idle input every decision is 0 and delta is 0/0.
     - major
     - The logic counts cycles with q not 0 and reports which estimates are valid.
     - logic bench, case ``idle_step``
   * - 10
     - 0.1% settling of a two-pole loop at 60 degrees needs 7.9 / wu, not 7, so the margin in the 25 ns phase is 4.6 ns.
     - minor
     - Budget restated; the loop aims near 70 degrees.
     - settling row at every corner
   * - 11
     - Nothing fixes which dither bit belongs to which backend code. A decoder latch on the wrong edge applies p[n-1]; fitted-weight SINAD still passes while the calibration fails.
     - major
     - Timing table in the README: the LFSR steps on CLK's fall, the decoder latches p and s on phi1e's fall, the backend takes code n on ph2's fall. The stage benches pair each code with the bits read at the logic's outputs at the CLK rise that samples it, as the logic pairs them, so a one-cycle slip costs the fit its dither weights.
     - stage and stage_typ benches; test ``test_dither_paired_one_cycle_late_loses_sinad``
   * - 12
     - A p-dependent gate net coupling 0.1 fF to M gives a 0.8% DAC-to-dither step error that fitted weights, the array row and the model agreement all miss.
     - major
     - Measure the DAC and dither output steps on the extracted stage by toggling q and each p at a fixed input, and give the model that ratio.
     - model and calibration benches at every corner: the step fit of 12 whole-stage conversions at fixed inputs gives the model ``dither_ratio``; the model bench (row ``model_agreement``) holds the model to the stage
   * - 13
     - With CD+ and CD- nominally equal no bench tests the DAC choice or the scale of the delta estimate; an estimator returning delta / 2 passes.
     - major
     - Add a model and calibration case with CD+ one Cu larger on both sides (delta near 3%), both s at q = +1 and -1, estimate held to 10%.
     - logic bench, case ``dac_mismatch`` (the logic around the model, all four pairings of s and q counted)
   * - 14
     - Phase 1 reset each output to the driver Vgs with the common-mode sense cut off, so at ss_1v08_m40c the output common mode was still moving at 4 to 8 mV/ns when ph2 fell. The benches' next stage, a transmission gate near mid-rail, turned that into up to 12 mV of static residue error (function row 40.1 dB at ss_1v08_m40c, 55.2 dB at ss_1v08_95c), which the full-scale settling steps could not see.
     - critical
     - The outputs and the first-stage outputs are shorted pairwise in phase 1 by 0.3 um NMOS switches (the longer gate has the lower threshold), with the common-mode loop running through phase 1, so phase 2 starts at VCMO. The summing nodes are shorted on phi1e. The benches' next stage has 15 Cu a side, bootstrapped switches and bottom-plate sampling that opens on ph2's fall.
     - stage bench at every corner (row ``function``); settling bench step pair with residues near plus and minus 0.1 V (project row ``small_settling``) and ``cm_slope_mv_per_ns``
   * - 15
     - At ss_1v08_m40c the comparators read the Cx bottom plates, whose common mode dropped 50 mV when phic fired while the threshold taps stayed at 0.6 V, so the thresholds in the stage sat at 0.22 to 0.25 V. The slowest decision ended 4 ps before phi2.
     - critical
     - Each comparator samples the input on its own capacitors through switches on the array's bootstrapped gates and holds it from one gate after phi1e. A reference unit swung from VREFP to VREFN sets the threshold, so both gates see the same common mode. The comparators fire four gates into the hold, once their plates have settled on vss. Phase 2 waits for the slowest decision at ss_1v08_m40c.
     - thresholds bench on the whole stage at every corner (project rows ``stage_upper_threshold``, ``stage_lower_threshold`` and ``decision_margin``); clockgen bench (row ``clock_order``)
   * - 16
     - The noise bench integrated the phase-2 noise at the OTA output to 10 GHz, with the next stage's own switch noise in it, and the stage had no margin at ss_1v08_95c once that was corrected.
     - major
     - The bench reads the next stage's held sample behind its real switches and takes out every per-source entry of the next stage's devices. The input pair is 360 um instead of 600 um and the unit capacitor 60 fF instead of 50 fF.
     - noise bench at every corner (row ``input_noise``)
   * - 17
     - A whole CI run took 98 core-minutes before the layout and the new benches, and a CI machine may have 2 cores and 120 minutes.
     - major
     - The whole-stage records run at reltol=2e-3, which moved no held residue by more than a sixth of a 13-bit step over 8 conversions at three corners. No record was shortened.
     - README records the time per conversion, a whole run's duration and its core-minutes
   * - 18
     - The decoder and the array netlists were written by Python generators, against one hand-written subcircuit a block.
     - minor
     - Both are hand-written, the decoder's gates as small subcircuits in its own file. The generators and their rebuilt entries are gone.
     - reading the cells
   * - 19
     - The calibration logic accepts every window, and at +1 dBFS about 2% of the codes clip at the backend's limits, where they no longer follow the dither. A window taken at +1 dBFS reads the dither weight 1.5% low and leaves the stage at 47.5 dB of SNDR until the next window ends.
     - major
     - Not built yet. Each window counts the codes at either backend limit and is discarded when it has any, keeping the previous estimates and raising a status bit. Single conversions are never gated on their code, because that gate depends on the dither and would bias the weight.
     - listed in signoff/pending (``overrange_window``); logic bench cases with an over-range window between two good ones and with over-range at start-up
   * - 20
     - The OTA's first stage runs out of headroom wherever the transistors are fast and hot: 58.0 dB of DC gain at ff_1v08_95c and 59.6 dB at ff_1v32_95c, and 206.1 and 209.4 uVrms of noise there. No sign-off corner is fast and hot.
     - major
     - Not built yet. Room for the first stage at fast and hot, kept as project rows on the fast corner at 95 C and both supplies.
     - listed in signoff/pending (``crossing_dc_gain``, ``crossing_noise``)
   * - 21
     - The capacitor bench drove the p and n plates of a group in phase, so a coupling from an n-side plate to mp added where the differential transfer subtracts it. Delta and the DAC-to-dither ratio were not the differential values.
     - minor
     - The n plates are driven in antiphase, switched as for q = +1, and the bench reads the signed charge on both summing nodes. It fails on an in-phase drive.
     - capacitors bench (project rows ``dac_delta``, ``dac_dither_ratio``, ``input_dac_ratio``; the array's row ``dac_dither_drawn``); tests ``test_capacitors.py``, among them an in-phase coupling given the wrong sign
   * - 22
     - The start-up bench measured settling against each waveform's own last value, so a start-up into a latched state would have passed with a short time.
     - minor
     - No time is taken unless the output common mode at the end of the last phase 1 is within 10 mV of the stage's VCMO and the tail current within 2% of its design value, solved at the corner from a copy of the bias and OTA at their working point.
     - startup bench at every corner (row ``startup``); tests ``test_startup.py``, among them a start latched at 0.14 V
   * - 23
     - The bootstrap's cascode peaks at turn-off at 1.48 V at ss_1v32_m40c and 1.51 to 1.59 V for inputs from 0 to +3 dBFS, against the 1.5 V maximum drain-source voltage of the kit's model card. No corner has slow transistors at 1.32 V and no bench feeds an input beyond full scale.
     - major
     - Not built yet. Vgs and Vgd within 1.65 V and Vds within 1.5 V in transients, at every corner, at slow transistors with 1.32 V and for inputs up to +3 dBFS.
     - listed in signoff/pending (``device_stress``)
   * - 24
     - A clean-clone run on a second machine of the same kind took 72 minutes and 436 core-minutes and failed, because the 200-conversion record ran past its 40-minute time-out at 12.3 s a clock period. Machines of the kind differ by 2 to 2.6 times, and a CI machine may have 2 cores.
     - critical
     - Every time-out is three times the longest run on the slower machines. Outside the two function records the benches simulate less: the small-signal benches solve the phase-2 network alone, the thresholds and subadc benches search by bisection in bench logic within one run, the model's whole-stage run holds only the conversions it fits or compares and the calibration's only its steps, the planted fault dac_choice runs one corner, and the offset and start-up benches run shorter. The stage decks solve with KLU, 0.93 of the CPU time a period. Every looser truncation tolerance moved the next stage's held sample by more than a sixth of a 13-bit step, so the period is not cheaper than that, and the whole run stays over its budget.
     - README, Run times (periods and CPU time of each bench, the run's core-minutes and wall time, seconds a period and the side-by-side ratio); project row ``model_agreement_typical``; listed in signoff/pending (``run_budget``)
   * - 25
     - With fast transistors the sub-ADC thresholds reach 63.6 mV and -62.5 mV at 3 sigma over 20 samples, and the rail-switched comparator units that would help were dropped only because the small-signal benches' held operating point, which solved the whole stage, then failed.
     - major
     - The ota, loop and noise benches now solve the phase-2 network alone (bias, OTA, array, bootstraps and next stage), with no sub-ADC, decoder or clock generator, so those cells can no longer break them. The better comparator and threshold rows over mismatch at the fast corner are not built yet.
     - ota, loop and noise benches at every corner; the comparator part listed in signoff/pending (``crossing_comparator_mismatch``)
   * - 26
     - No document named the next stage the results hold with; a lighter one misses the noise row hot at typical. Every binding row was called met beyond the four corners.
     - minor
     - Named in README and datasheet; claim narrowed.
     - noise bench
