// Self-checking bench of the calibration logic around the real-number stage model.
`timescale 1ns / 1ps
module logic_bench;

  // Window lengths of the instances; a case reads one of them.
  localparam int LENGTHS [3] = '{18, 20, 24};
  localparam real VREF = 0.6;
  localparam real FULL_SCALE = 0.5;              // differential amplitude at 0 dBFS, V
  localparam real FREQUENCY = 19.0 / 200.0;      // 1.9 MHz at 20 MS/s
  localparam int  RECORD = 8192;                 // conversions in the corrected-code fit

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  vin = 0.0;

  always #25 clk = ~clk;

  // STAGE AND LOGIC
  logic               p1, p2, p3, s, dp, dm;
  logic signed [12:0] code;
  real                residue;

  stage_model stage (
    .clk(clk), .vin(vin), .p1(p1), .p2(p2), .p3(p3), .s(s),
    .use_decisions(1'b0), .dp_in(1'b0), .dm_in(1'b0),
    .dp(dp), .dm(dm), .residue(residue), .code(code)
  );

  logic [3:0]         bits        [3];
  logic signed [23:0] gain        [3];
  logic signed [23:0] delta       [3];
  logic signed [23:0] tap         [3][3];
  logic [2:0]         tap_applied [3];
  logic               gain_valid  [3];
  logic               delta_valid [3];
  logic               done        [3];
  logic signed [23:0] corrected   [3];
  logic               update      [3];

  for (genvar k = 0; k < 3; k++) begin : gen_logic
    calibration #(.CYCLES_LOG2(LENGTHS[k])) dut (
      .clk(clk), .rst_n(rst_n), .code(code), .dp(dp), .dm(dm),
      .p1(bits[k][3]), .p2(bits[k][2]), .p3(bits[k][1]), .s(bits[k][0]),
      .gain(gain[k]), .delta(delta[k]), .tap1(tap[k][0]), .tap2(tap[k][1]), .tap3(tap[k][2]),
      .tap_applied(tap_applied[k]), .gain_valid(gain_valid[k]), .delta_valid(delta_valid[k]),
      .done(done[k]), .corrected(corrected[k])
    );
    // one cycle ahead of the estimates changing
    assign update[k] = dut.state == 3'd4;
  end

  // Every instance draws the same LFSR sequence, so the first one drives the stage.
  assign {p1, p2, p3, s} = bits[0];

  // PARAMETER FILE
  real noise, cdp, cdm;

  function automatic real parameter_value(input string file, input string wanted);
    int    handle;
    string line, name;
    real   value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "logic bench: cannot open %s", file);
    while ($fgets(line, handle) > 0) begin
      if ($sscanf(line, "%s %f", name, value) == 2 && name == wanted) begin
        $fclose(handle);
        return value;
      end
    end
    $fclose(handle);
    $fatal(1, "logic bench: %s has no %s", file, wanted);
    return 0.0;
  endfunction

  // RECORD KEEPING
  // Read before the rising edge's updates: corrected holds the conversion two edges back.
  int    failures = 0;
  int    selected = 0;
  int    drive = 0;                // 0 sine, 1 idle, 2 step
  real   amplitude = FULL_SCALE * 10.0 ** (-1.0 / 20.0);
  real   step_level = 0.25;
  longint conversions = 0, q_conversions = 0;
  real   square_sum = 0.0;
  longint combination [4];         // {s, q > 0} over cycles with q not 0
  real   history [3];
  bit    recording = 0;
  int    recorded = 0;
  real   fit_v [RECORD];
  real   fit_y [RECORD];
  real   fit_q [RECORD];
  logic  q_history_p [3];
  logic  q_history_m [3];

  // s of the conversion whose code and decisions are on the inputs now
  logic s_of_code;
  always @(posedge clk) s_of_code <= s;

  always @(negedge clk) begin
    case (drive)
      0: vin = amplitude * $sin(6.283185307179586 * FREQUENCY * real'(conversions) + 0.3);
      1: vin = 0.0;
      default: vin = step_level;
    endcase
  end

  always @(posedge clk) begin
    if (rst_n) begin
      if (bits[1] != bits[0] || bits[2] != bits[0]) begin
        failures++;
        $display("logic.check: instances drew different bits at conversion %0d", conversions);
      end
      if (conversions > 2) begin
        square_sum += real'(code) ** 2;
        if (dp != dm) begin
          q_conversions++;
          combination[{s_of_code, dp}]++;
        end
      end
      if (recording && recorded < RECORD && conversions > 3) begin
        fit_v[recorded] = history[1];
        fit_y[recorded] = real'(corrected[selected]) / 256.0;
        fit_q[recorded] = real'(int'(q_history_p[0]) - int'(q_history_m[0]));
        recorded++;
      end
      history[2]     = history[1];
      history[1]     = history[0];
      history[0]     = vin;
      q_history_p[1] = q_history_p[0];
      q_history_m[1] = q_history_m[0];
      q_history_p[0] = dp;
      q_history_m[0] = dm;
      conversions++;
    end
  end

  // CHECKS
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input bit pass, input string what);
    if (!pass) failures++;
    $display("logic.check: %s %s", pass ? "pass" : "FAIL", what);
  endtask

  task automatic wait_update();
    @(posedge clk iff update[selected]);
    @(posedge clk);
    #1;
  endtask

  function automatic real code_rms();
    return $sqrt(square_sum / real'(conversions > 3 ? conversions - 3 : 1));
  endfunction

  // Least squares of y on v, 1 and q; returns the residual rms and the slope.
  task automatic fit(output real rms, output real slope);
    real a [3][3];
    real b [3];
    real x [3];
    real determinant, residual;
    for (int i = 0; i < 3; i++) begin
      b[i] = 0.0;
      for (int j = 0; j < 3; j++) a[i][j] = 0.0;
    end
    for (int n = 0; n < RECORD; n++) begin
      real row [3];
      row = '{fit_v[n], 1.0, fit_q[n]};
      for (int i = 0; i < 3; i++) begin
        b[i] += row[i] * fit_y[n];
        for (int j = 0; j < 3; j++) a[i][j] += row[i] * row[j];
      end
    end
    determinant = a[0][0] * (a[1][1] * a[2][2] - a[1][2] * a[2][1])
                - a[0][1] * (a[1][0] * a[2][2] - a[1][2] * a[2][0])
                + a[0][2] * (a[1][0] * a[2][1] - a[1][1] * a[2][0]);
    for (int k = 0; k < 3; k++) begin
      real m [3][3];
      m = a;
      for (int i = 0; i < 3; i++) m[i][k] = b[i];
      x[k] = (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
            - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
            + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0])) / determinant;
    end
    residual = 0.0;
    for (int n = 0; n < RECORD; n++)
      residual += (fit_y[n] - x[0] * fit_v[n] - x[1] - x[2] * fit_q[n]) ** 2;
    rms = $sqrt(residual / real'(RECORD - 3));
    slope = x[0];
  endtask

  // Corrected codes over RECORD conversions against the input; fitting q as well takes out
  // the DAC-to-dither ratio, which the logic does not calibrate.
  task automatic check_corrected(input string name);
    real rms, slope, bound, weight_spread, gain_fitted, gain_estimate, gain_spread;
    recorded  = 0;
    recording = 1;
    wait (recorded == RECORD);
    recording = 0;
    fit(rms, slope);
    // noise, quantisation, three weights each off by up to 3 sigma, and 1 code for gain compression
    weight_spread = code_rms() / $sqrt(2.0 ** LENGTHS[selected]);
    bound = $sqrt((2.0 * noise * 4096.0 / VREF) ** 2 + 1.0 / 12.0 + 3.0 * (3.0 * weight_spread) ** 2) + 1.0;
    $display("logic.%s.corrected_rms_codes = %.3f (bound %.3f)", name, rms, bound);
    check(rms < bound, $sformatf("%s corrected code within noise", name));
    gain_fitted   = slope * VREF / 8192.0;
    gain_estimate = real'(gain[selected]) / 1048576.0;
    gain_spread   = code_rms() / $sqrt(3.0 * 2.0 ** LENGTHS[selected]) / (4096.0 / 15.0);
    $display("logic.%s.gain = %.6f (fitted %.6f, spread %.6f)", name, gain_estimate, gain_fitted, gain_spread);
    check(magnitude(gain_estimate - gain_fitted) < 4.0 * gain_spread + 2e-4, $sformatf("%s gain against fitted slope", name));
  endtask

  function automatic real delta_estimate();
    return real'(delta[selected]) / 16777216.0;
  endfunction

  function automatic real delta_spread();
    real share;
    share = real'(q_conversions) / real'(conversions);
    return code_rms() / $sqrt(share * 2.0 ** LENGTHS[selected] + 1.0) / 4096.0;
  endfunction

  task automatic check_delta(input string name);
    real truth, estimate, bound;
    truth    = (cdp - cdm) / (cdp + cdm);
    estimate = delta_estimate();
    bound    = truth == 0.0 ? 4.0 * delta_spread() : 0.1 * magnitude(truth);
    $display("logic.%s.delta = %.6f (true %.6f, bound %.6f)", name, estimate, truth, bound);
    check(delta_valid[selected], $sformatf("%s delta valid", name));
    check(magnitude(estimate - truth) < bound, $sformatf("%s delta", name));
  endtask

  // CASES
  string case_name, file;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic bench: no +case");
    if (!$value$plusargs("parameters=%s", file)) $fatal(1, "logic bench: no +parameters");
    noise = parameter_value(file, "noise");
    cdp   = parameter_value(file, "cdp");
    cdm   = parameter_value(file, "cdm");
    for (int i = 0; i < 4; i++) combination[i] = 0;

    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    case (case_name)
      // -1 dBFS sine over the longest window
      "sine": begin
        selected = 2;
        wait_update();
        check(done[selected] && gain_valid[selected], "sine estimates valid");
        check_delta("sine");
        check_corrected("sine");
      end

      // Idle input: two windows with no decision, then a step to a steady q = +1
      "idle_step": begin
        selected = 1;
        drive = 1;
        for (int window = 0; window < 2; window++) begin
          wait_update();
          check(done[selected] && gain_valid[selected] && !delta_valid[selected],
                $sformatf("idle window %0d: gain valid, delta invalid", window));
        end
        drive = 2;
        wait_update();
        if (delta_valid[selected]) check_delta("step_first");
        wait_update();
        check_delta("step");
        $display("logic.step.gain = %.6f", real'(gain[selected]) / 1048576.0);
      end

      // Fully reset stage: the taps stay within their spread and are never applied
      "zero_tap": begin
        selected = 1;
        for (int window = 0; window < 3; window++) begin
          wait_update();
          for (int j = 0; j < 3; j++) begin
            real value, spread;
            value  = real'(tap[selected][j]) / 16777216.0;
            spread = code_rms() / $sqrt(2.0 ** LENGTHS[selected]) / (4096.0 / 15.0);
            $display("logic.zero_tap.tap%0d = %.6f (spread %.6f)", j + 1, value, spread);
            check(magnitude(value) < 4.0 * spread, $sformatf("zero tap %0d within spread, window %0d", j + 1, window));
          end
          check(tap_applied[selected] == 3'b000, $sformatf("zero taps not applied, window %0d", window));
        end
        check_corrected("zero_tap");
      end

      // Dither capacitors with reset residue: the taps are found and applied
      "dither_memory": begin
        selected = 1;
        wait_update();
        for (int j = 0; j < 3; j++)
          $display("logic.dither_memory.tap%0d = %.6f", j + 1, real'(tap[selected][j]) / 16777216.0);
        check(tap_applied[selected] == 3'b111, "dither memory taps applied");
        check_corrected("dither_memory");
      end

      // CD+ one unit above CD-: every pairing of s and q is exercised
      "dac_mismatch": begin
        selected = 1;
        wait_update();
        wait_update();
        for (int i = 0; i < 4; i++) begin
          $display("logic.dac_mismatch.cycles_s%0d_q%s = %0d", i >> 1, (i & 1) ? "+" : "-", combination[i]);
          check(combination[i] > conversions / 20, $sformatf("dac mismatch pairing %0d exercised", i));
        end
        check_delta("dac_mismatch");
        check_corrected("dac_mismatch");
      end

      default: $fatal(1, "logic bench: unknown case %s", case_name);
    endcase

    $display("logic.case.%s.failures = %0d", case_name, failures);
    $display("logic.case.%s.conversions = %0d", case_name, conversions);
    $finish;
  end

endmodule
