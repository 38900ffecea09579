# Calibration logic

The calibration logic (rtl/calibration.sv) draws the dither bits p1, p2, p3 and the DAC choice s from the dither LFSR and correlates the backend code of the first stage with them. Over a window of 2^CYCLES_LOG2 conversions it measures the three dither weights, the DAC mismatch delta and the first delayed tap of each dither bit, and from the next conversion on it corrects every code with them. Windows follow each other without a gap other than the evaluation, so an input that starts idle is calibrated as soon as it moves. It runs from the stage's 20 MHz CLK, with a synchronous active-low reset.

## Estimates

With p, s and q taken as +1 or -1 (q also 0), the backend code of conversion n is

    code_n = K [2 x_n - q_n (1 + delta s_n) Vref + (Vref / 15)(p1_n + p2_n + p3_n)] + memory + noise

with K = G 4096 / Vref and G the stage gain. Over a window of N = 2^CYCLES_LOG2 conversions the logic forms:

    W_j   = sum(code_n pj_n) / N                  dither weight, about K Vref / 15 (273 codes)
    15 W  = 5 (W_1 + W_2 + W_3)                   DAC weight, 4096 G codes
    D     = -sum(code_n s_n q_n) / N_q            15 W delta, N_q = count of q_n not 0
    delta = D / (15 W)
    T_j   = sum(code_n pj_{n-1}) / N              first delayed tap, in codes
    tap_j = 15 T_j / (15 W)                       as a fraction of the mean dither weight

The four bits and their one-cycle delays are mutually uncorrelated, so each sum keeps only its own term. The terms in s q average to -K Vref delta over the cycles with q not 0, hence the division by N_q and not by N.

Divisions by N are shifts. The divisions by N_q and by 15 W and the tap test (below) run once a window on one restoring divider, one quotient bit a cycle, on magnitudes with the sign applied after. Its eight jobs are:

| job | dividend | divisor | result |
|---|---|---|---|
| 0 | \|sum(code s q)\| 2^8 | N_q | D, codes x 2^8 |
| 1 | \|D\| 2^24 | 15 W x 2^8 | delta x 2^24 |
| 2, 4, 6 | 9 S' | \|T'_j\| | tap test of tap j |
| 3, 5, 7 | 15 \|T_j\| 2^24 | 15 W x 2^8 | tap_j x 2^24 |

Every quotient has 23 bits. A dividend whose upper part is not below the divisor would give 2^23 or more, and the result then saturates at 2^23 - 1. Magnitudes are ones' complements, so a negative sum reads one unit of the sum low, and a negative result is the ones' complement of its magnitude, one LSB low. Both are far below the resolution of the estimates.

Each correlation is accumulated as the sum of 4096 plus or minus the code, which is never negative, so the upper bits of an accumulator form a plain incrementer. A window of exactly 2^CYCLES_LOG2 terms then holds 4096 N over the signed sum, and removing it touches only the two top bits. The DAC sum adds 4096 alone on cycles with q = 0.

The corrected code is

    y_n = code_n - sum_j W_j pj_n + q_n (15 W + s_n D) - sum_j T_j pj_{n-1} [tap j applied]

in codes with 8 fractional bits. The DAC-to-dither step ratio is not calibrated, because the dither measures the Cp path alone, so the DAC weight is taken as 15 W. The nine terms enter one adder tree, each subtracted term as its ones' complement with the carries added as one small count. 15 W and D stay separate terms: precomputed 15 W (1 + delta) and 15 W (1 - delta) would save one operand of the tree but need two more 25-bit registers and their adders.

## Validity

- delta is updated only when a window holds at least 2^(CYCLES_LOG2 - MIN_Q_SHIFT) conversions with q not 0 (1/16 of the window by default). An idle input gives q = 0 throughout, and delta then stays invalid, or keeps its last valid value, instead of taking 0/0 (design review, finding 9).
- The estimation spread of each sum(code pj_{n-1}) is the square root of S = sum(code^2), because the bits are +-1 and independent of the code they are not part of. A tap is applied only where T^2 > 9 S (design review, finding 8). The test runs on the divider as T' > floor(9 S' / T'), which is exactly T'^2 > 9 S', with T' = |sum(code pj_{n-1})| / 2^(CYCLES_LOG2 - 12) rounded down and S' = S / 2^(2 CYCLES_LOG2 - 24) rounded up. Both roundings can only hold a tap back.
- S is accumulated narrow: each |code| is rounded up to a multiple of 8, squared, and rounded up to a multiple of 4096, which needs a 10 x 10 bit multiplier and 13 bits a term. This overstates the spread by one or two percent for the smallest residues of a dithered stage (rms code near 470) and less for larger ones.
- A window whose mean weight is not positive leaves every estimate as it was and clears gain_valid.

Before the first window ends, the correction uses the nominal weights (W = 4096/15 codes, delta 0, no tap).

## Ports

| port | direction | width | meaning |
|---|---|---|---|
| clk | in | 1 | stage CLK, 20 MHz |
| rst_n | in | 1 | synchronous reset, active low; hold it for at least one whole clock period |
| code | in | 13, signed | backend code of the conversion before, sampled on the rising edge |
| dp, dm | in | 1 | decisions of that conversion, q = dp - dm; both high counts as q = 0 |
| p1, p2, p3 | out | 1 | dither bits, 1 means +Vref/15 at the output |
| s | out | 1 | DAC choice, 1 selects CD+ |
| gain | out | 24, signed | 15 W in codes x 2^8, which is the stage gain x 2^20; never negative, saturates at 2^23 - 1 |
| delta | out | 24, signed | delta x 2^24 |
| tap1, tap2, tap3 | out | 24, signed | tap_j x 2^24, as a fraction of the mean dither weight |
| tap_applied | out | 3 | {tap1, tap2, tap3} above three times their spread and applied |
| gain_valid | out | 1 | the last evaluated window gave a positive weight |
| delta_valid | out | 1 | delta has been updated at least once since reset |
| done | out | 1 | at least one window has been evaluated |
| corrected | out | 24, signed | corrected code of the conversion before, codes x 2^8, saturated |

gain, tap_applied, the flags and every weight that the correction uses change on the same rising edge, at the end of a window's evaluation. delta and tap1 to tap3 take their new values as their divisions finish, up to about 200 cycles earlier in the same evaluation.

| register | bits | range and resolution |
|---|---|---|
| correlation sums (7) | CYCLES_LOG2 + 14 | 2^CYCLES_LOG2 terms of 4096 plus or minus the code |
| sum of rounded squares | CYCLES_LOG2 + 13 | 2^CYCLES_LOG2 terms of at most 4096 |
| cycle counts (2) | CYCLES_LOG2 + 1 | up to 2^CYCLES_LOG2 |
| weights W_j, taps T_j | 22, signed | any code mean, 2^-8 codes |
| 15 W | 23 | positive, 2^-8 codes |
| D | 21 and a sign | at most 4096 codes, 2^-8 codes |
| divider | 23 quotient, 27 divisor, 27 remainder at the default length | |

| parameter | default | meaning |
|---|---|---|
| LATENCY | 1 | rising edges from a conversion's bits to its code on the input |
| CYCLES_LOG2 | 26 | window length; 12 to 30 |
| MIN_Q_SHIFT | 4 | delta needs N_q of at least N / 2^MIN_Q_SHIFT |

## Timing

The LFSR steps on the falling edge of CLK, so the bits of conversion n are on p1..s at rising edge n, when the stage takes conversion n. The backend's code of conversion n, with its dp and dm, is on the logic's inputs at rising edge n + 1. The stage's comparators clear dp and dm in the phase 1 after their conversion, so the backend registers them on ph2's fall, where it takes the residue, and holds them with the code.

| rising edge | p1..s on the outputs | code, dp, dm on the inputs | bits the logic pairs with the code | delayed bits |
|---|---|---|---|---|
| n | conversion n | conversion n - 1 | conversion n - 1 | conversion n - 2 |
| n + 1 | conversion n + 1 | conversion n | conversion n | conversion n - 1 |

The logic keeps the bits of the last LATENCY + 1 rising edges and pairs the code with the entry LATENCY edges back. corrected for conversion n appears after rising edge n + 1. After reset the first LATENCY + 1 codes are not accumulated, since their bits have not been through the pipeline.

A window takes 2^CYCLES_LOG2 conversions, then at most 200 cycles of evaluation (eight divisions of 24 cycles and their loads) during which codes are corrected but not accumulated. At the default length a window is 3.36 s at 20 MS/s.

## Co-simulation

rtl/calibration_cosim.sv wraps the logic for d_cosim in ngspice, with one input vector {clk, rst_n, dp, dm, code[12:0]} and one output vector {p1, p2, p3, s}.

## Verification

| bench | what it shows |
|---|---|
| logic | Verilator, the logic around the real-number stage model; prints the failed checks of five cases |
| reset | Icarus, the logic alone; unknown inputs before reset, then every output checked for x and z for 5000 cycles |
| flow | the stock OpenROAD flow at 20 MHz, slow and fast Liberty, 5% derate |
| calibration | Verilator, the logic around the stage model for 2^26 conversions, with the model's parameters from block benches at the corner and sample; DAC estimate error, SNDR and SFDR after calibration |

The calibration bench's whole-stage run holds only the warm-up, the 12 step conversions that give the model its DAC-to-dither ratio and hold gain. The model's comparator thresholds are therefore not measured there and are set to the design values, plus and minus Vref/4. The thresholds bench puts the transistors' thresholds 0.7 to 1.7 mV outside these values at the four corners (signoff sim of the thresholds bench, extracted array), far less than the stage's redundancy takes up.

The logic bench's cases, each a run of one binary with its own parameter file from tests/cases:

| case | parameters | window | checks |
|---|---|---|---|
| sine | nominal | 2^24 | -1 dBFS sine at 1.9 MHz; gain against the slope of the corrected codes, delta against 0, corrected codes within noise |
| zero_tap | nominal | 2^20 | taps within four times their spread and never applied over three windows |
| dither_memory | dither capacitors keep 10% of their charge | 2^20 | all three taps applied, corrected codes within noise |
| idle_step | CD+ one unit above CD- | 2^20 | two idle windows with delta invalid, then a step to 0.25 V with delta valid and within 10% |
| dac_mismatch | CD+ one unit above CD- | 2^20 | every pairing of s with q = +1 and q = -1 exercised, delta within 10% of 1/31 |

The windows are shorter than 2^26 to keep the bench near 20 s of one core. The tolerances scale with the window: the gain check allows four times the spread rms(code) / sqrt(3 N) / 273, the corrected-code check allows the noise, quantisation and three weights each off by three spreads, and a zero tap must stay within four times rms(code) / sqrt(N) / 273. For delta, a window of 2^20 gives a spread of about 1.3% of 1/31, so the 10% bound holds with the 3.3% that the uncalibrated DAC-to-dither ratio adds in this case (its mean DAC capacitor is 15.5 units against 15 for the dither).

A fitted slope of the corrected codes against the input measures the gain that the stage really has, which the dither estimate must match. The fit also takes q as a regressor, so the DAC-to-dither ratio, which the logic does not calibrate, does not enter the residual.
