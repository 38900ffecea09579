// Runs the stage model on a stimulus file, one conversion a line, and writes its results.
module stage_model_bench;

  logic clk = 1'b0;
  real vin = 0.0;
  logic p1, p2, p3, s, dp_in, dm_in;
  logic use_decisions;
  logic dp, dm;
  real residue;
  logic signed [12:0] code;

  stage_model model (
    .clk(clk), .vin(vin), .p1(p1), .p2(p2), .p3(p3), .s(s),
    .use_decisions(use_decisions), .dp_in(dp_in), .dm_in(dm_in),
    .dp(dp), .dm(dm), .residue(residue), .code(code)
  );

  // STIMULUS AND RESULTS
  // A stimulus line holds vin p1 p2 p3 s dp dm; a result line holds residue code dp dm.
  // Without +decisions the model uses its own thresholds and the dp, dm columns are ignored.
  initial begin
    string stimulus_path, results_path, line;
    string words[$];
    int stimulus, results, number;
    logic bits[6];
    real value;

    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "stage_model_bench: +stimulus=FILE is required");
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "stage_model_bench: +results=FILE is required");
    use_decisions = $test$plusargs("decisions") ? 1'b1 : 1'b0;
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) $fatal(1, "stage_model_bench: cannot open '%s'", stimulus_path);
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "stage_model_bench: cannot write '%s'", results_path);

    number = 0;
    #1;
    while ($fgets(line, stimulus) > 0) begin
      number++;
      stage_text::split_words(line, words);
      if (words.size() != 7) $fatal(1, "stage_model_bench: %s:%0d: seven fields needed", stimulus_path, number);
      void'($sscanf(words[0], "%f", value));
      foreach (bits[k]) begin
        if (words[k + 1] != "0" && words[k + 1] != "1")
          $fatal(1, "stage_model_bench: %s:%0d: bits must be 0 or 1", stimulus_path, number);
        bits[k] = words[k + 1] == "1";
      end
      vin = value;
      {p1, p2, p3, s, dp_in, dm_in} = {bits[0], bits[1], bits[2], bits[3], bits[4], bits[5]};
      #5 clk = 1'b1;
      #1 $fdisplay(results, "%.9e %0d %0d %0d", residue, code, dp, dm);
      #4 clk = 1'b0;
    end
    if (number == 0) $fatal(1, "stage_model_bench: '%s' holds no conversion", stimulus_path);
    $fclose(results);
    $finish;
  end

endmodule
