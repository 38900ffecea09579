// Testbench that runs the model with the calibration logic to convergence, then records a coherent sine.
`timescale 1ns / 1ps
module calibration_tb #(
  parameter int CYCLES_LOG2 = 26,   // accumulation length of the logic
  parameter int TRACE_LOG2  = 20,   // running estimates every 2^TRACE_LOG2 conversions
  parameter int RECORD      = 16384,
  parameter int PERIODS     = 1559  // prime, so 1.903 MHz at 20 MS/s falls in one bin
) (
  input logic clk   // 20 MHz, from benches/calibration_main.cpp
);

  localparam real VREF      = 0.6;
  localparam real AMPLITUDE = 0.44563;   // -1 dBFS of 1 Vpp differential, peak
  localparam real PHASE     = 0.3;
  localparam real PI        = 3.141592653589793;
  localparam real LSB_CODES = 4096.0;    // backend codes per Vref
  localparam longint CALIBRATION = longint'(1) << CYCLES_LOG2;
  localparam longint TRACE       = longint'(1) << TRACE_LOG2;
  localparam longint LIMIT       = CALIBRATION + 1024;

  // STIMULUS
  logic rst_n = 0;
  real vin = 0;
  longint sample = 0;

  // The input of conversion n changes on the falling edge before rising edge n, away from the
  // rising edge on which the model takes it.
  always @(negedge clk) begin
    vin <= AMPLITUDE * $sin(2.0 * PI * PERIODS * real'(sample % RECORD) / RECORD + PHASE);
    sample <= sample + 1;
    if (sample == 3) rst_n <= 1;
  end

  // STAGE MODEL
  logic p1, p2, p3, s, dp, dm;
  logic signed [12:0] code;
  real residue;

  stage_model stage (
    .clk, .vin, .p1, .p2, .p3, .s,
    .use_decisions(1'b0), .dp_in(1'b0), .dm_in(1'b0),
    .dp, .dm, .residue, .code
  );

  // CALIBRATION LOGIC
  // The estimate ports and their scaling are the logic's own; these conversions are the one place
  // that depends on them.
  logic signed [23:0] gain, delta, tap1, tap2, tap3, corrected;
  logic [2:0] tap_applied;
  logic gain_valid, delta_valid, done;

  calibration #(.CYCLES_LOG2(CYCLES_LOG2)) logic_core (
    .clk, .rst_n, .code, .dp, .dm, .p1, .p2, .p3, .s,
    .gain, .delta, .tap1, .tap2, .tap3, .tap_applied, .gain_valid, .delta_valid, .done, .corrected
  );

  function automatic real weight_codes();
    return real'(gain) / 256.0 / 15.0;   // gain is 15 dither weights, codes x 2^8
  endfunction

  function automatic real delta_value();
    return real'(delta) / 16777216.0;
  endfunction

  function automatic real tap_value();
    return (real'(tap1) + real'(tap2) + real'(tap3)) / 3.0 / 16777216.0;
  endfunction

  function automatic real corrected_codes();
    return real'(corrected) / 256.0;
  endfunction

  // OWN CORRELATIONS
  // The same products as the logic, kept in the testbench for the convergence trace and the
  // spread of the tap estimate. Code n is read on rising edge n+1 with the bits held at edge n.
  logic [3:0] bits_now = 0, bits_last = 0;
  longint products = 0, decided = 0, sum_dither = 0, sum_dac = 0, sum_tap = 0;
  real sum_square = 0;

  function automatic int sign(logic bit_value);
    return bit_value ? 1 : -1;
  endfunction

  function automatic int decision();
    return int'(dp) - int'(dm);
  endfunction

  function automatic int dither_sum(logic [3:0] bits);
    return sign(bits[3]) + sign(bits[2]) + sign(bits[1]);
  endfunction

  // FILES
  string folder = ".";
  int trace_file, record_file, estimate_file;
  int recorded = 0;
  longint finished = -1;

  initial begin
    void'($value$plusargs("out=%s", folder));
    trace_file = $fopen({folder, "/calibration_trace.txt"}, "w");
    record_file = $fopen({folder, "/calibration_record.txt"}, "w");
    estimate_file = $fopen({folder, "/calibration_estimates.txt"}, "w");
    if (trace_file == 0 || record_file == 0 || estimate_file == 0)
      $fatal(1, "calibration_tb: cannot write into %s", folder);
    $fwrite(trace_file, "conversions weight delta tap\n");
    $fwrite(record_file, "corrected uncorrected\n");
  end

  always_ff @(posedge clk) begin
    int q, code_value;
    real weight, uncorrected;

    bits_now <= {p1, p2, p3, s};
    bits_last <= bits_now;
    q = decision();
    code_value = int'(code);

    // accumulation, over the logic's own window
    if (rst_n && products < CALIBRATION && sample > 6) begin
      sum_dither <= sum_dither + longint'(code_value * dither_sum(bits_now));
      sum_dac <= sum_dac + longint'(code_value * q * sign(bits_now[0]));
      sum_tap <= sum_tap + longint'(code_value * dither_sum(bits_last));
      decided <= decided + longint'(q != 0);
      sum_square <= sum_square + real'(code_value) * real'(code_value);
      products <= products + 1;
      if ((products + 1) % TRACE == 0) begin
        weight = real'(sum_dither + code_value * dither_sum(bits_now)) / (3.0 * real'(products + 1));
        $fwrite(trace_file, "%0d %.6f %.6e %.6e\n", products + 1, weight,
          decided == 0 ? 0.0 : -real'(sum_dac + code_value * q * sign(bits_now[0]))
            / real'(decided + longint'(q != 0)) / (15.0 * weight),
          real'(sum_tap + code_value * dither_sum(bits_last)) / (3.0 * real'(products + 1)) / weight);
      end
    end

    // estimates once the logic is done, then the record
    if (done && finished < 0) begin
      finished <= sample;
      weight = real'(sum_dither) / (3.0 * real'(products));
      $fwrite(estimate_file, "done 1\nconversions %0d\nrecord %0d\nperiods %0d\n", products, RECORD, PERIODS);
      $fwrite(estimate_file, "weight %.6f\nweight_valid %0d\n", weight_codes(), gain_valid);
      $fwrite(estimate_file, "delta %.6e\ndelta_valid %0d\n", delta_value(), delta_valid);
      $fwrite(estimate_file, "tap %.6e\ntap_applied %0d\n", tap_value(), tap_applied);
      $fwrite(estimate_file, "bench_weight %.6f\n", weight);
      $fwrite(estimate_file, "code_rms %.3f\n", $sqrt(sum_square / real'(products)));
      $fwrite(estimate_file, "tap_spread %.6e\n", $sqrt(sum_square / real'(products)) / (weight * $sqrt(3.0 * real'(products))));
      $fclose(estimate_file);
    end

    // Skip a few conversions after done, so the corrected code has left the logic's pipeline.
    if (finished >= 0 && sample > finished + 4 && recorded < RECORD) begin
      uncorrected = real'(code_value) + q * LSB_CODES - LSB_CODES / 15.0 * dither_sum(bits_now);
      $fwrite(record_file, "%.4f %.4f\n", corrected_codes(), uncorrected);
      recorded <= recorded + 1;
      if (recorded + 1 == RECORD) begin
        $fclose(record_file);
        $fclose(trace_file);
        $finish;
      end
    end

    if (!done && sample > LIMIT)
      $fatal(1, "calibration_tb: the logic was not done after %0d conversions", sample);
  end

endmodule
