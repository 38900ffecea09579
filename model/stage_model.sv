// Real-number model of the stage, from the state recursion of the fixed-feedback MDAC.
package stage_text;

  // WORDS OF A LINE
  // $sscanf in Verilator returns -1 once the line runs out, so lines are split into words here and
  // every number is checked on its own. A # starts a comment.
  function automatic void split_words(string line, output string words[$]);
    string word = "";
    words.delete();
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      if (line[i] inside {" ", "\t", "\n", "\r"}) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

endpackage

module stage_model (
  input  logic clk,
  input  real  vin,
  input  logic p1,
  input  logic p2,
  input  logic p3,
  input  logic s,
  input  logic use_decisions,
  input  logic dp_in,
  input  logic dm_in,
  output logic dp,
  output logic dm,
  output real  residue,
  output logic signed [12:0] code
);

  // PARAMETERS
  real vref, cx, cf, cdp, cdm, cp1, cp2, cp3, cm;
  real rho_x, rho_f, rho_dp, rho_dm, rho_p1, rho_p2, rho_p3;
  real offset, upper, lower, noise, dither_ratio, hold_gain;
  real gain_swing[$];
  real gain_aol[$];
  logic [63:0] seed_state;

  // STATE OF THE PREVIOUS CONVERSION
  real B_prev;
  real A_prev;
  real U_plus_prev;
  real U_minus_prev;
  real p1_prev;
  real p2_prev;
  real p3_prev;

  function automatic bit is_number(string token);
    for (int i = 0; i < token.len(); i++) begin
      if (!(token[i] inside {"0", "1", "2", "3", "4", "5", "6", "7", "8", "9", "+", "-", ".", "e", "E"}))
        return 0;
    end
    return token.len() > 0;
  endfunction

  // PARAMETER FILE
  task automatic read_parameters(string path);
    int fd;
    string line, name;
    string words[$];
    real value, swing, aol;
    real values[string];
    string required[$] = '{"vref", "cx", "cf", "cdp", "cdm", "cp1", "cp2", "cp3", "cm",
                           "rho_x", "rho_f", "rho_dp", "rho_dm", "rho_p1", "rho_p2", "rho_p3",
                           "offset", "upper", "lower", "noise", "dither_ratio"};
    string optional[$] = '{"hold_gain"};
    int number = 0;
    bit known;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "stage_model: cannot open parameter file '%s'", path);
    while ($fgets(line, fd) > 0) begin
      number++;
      stage_text::split_words(line, words);
      if (words.size() == 0) continue;

      name = words[0];
      for (int k = 1; k < words.size(); k++)
        if (!is_number(words[k])) $fatal(1, "stage_model: %s:%0d: '%s' is not a number", path, number, words[k]);
      if (name == "gain") begin
        if (words.size() != 3) $fatal(1, "stage_model: %s:%0d: gain needs a swing and a gain", path, number);
        void'($sscanf(words[1], "%f", swing));
        void'($sscanf(words[2], "%f", aol));
        if (aol <= 0.0) $fatal(1, "stage_model: %s:%0d: gain must be positive", path, number);
        if (gain_swing.size() > 0 && swing <= gain_swing[gain_swing.size() - 1])
          $fatal(1, "stage_model: %s:%0d: gain swings must ascend", path, number);
        gain_swing.push_back(swing);
        gain_aol.push_back(aol);
      end else begin
        if (words.size() != 2) $fatal(1, "stage_model: %s:%0d: '%s' needs one value", path, number, name);
        known = 0;
        foreach (required[k]) if (required[k] == name) known = 1;
        foreach (optional[k]) if (optional[k] == name) known = 1;
        if (!known) $fatal(1, "stage_model: %s:%0d: unknown parameter '%s'", path, number, name);
        if (values.exists(name)) $fatal(1, "stage_model: %s:%0d: '%s' given twice", path, number, name);
        void'($sscanf(words[1], "%f", value));
        values[name] = value;
      end
    end
    $fclose(fd);

    foreach (required[k])
      if (!values.exists(required[k])) $fatal(1, "stage_model: %s: no value for '%s'", path, required[k]);
    if (gain_swing.size() < 3) $fatal(1, "stage_model: %s: at least three gain lines needed", path);

    vref = values["vref"];
    cx = values["cx"];
    cf = values["cf"];
    cdp = values["cdp"];
    cdm = values["cdm"];
    cp1 = values["cp1"];
    cp2 = values["cp2"];
    cp3 = values["cp3"];
    cm = values["cm"];
    rho_x = values["rho_x"];
    rho_f = values["rho_f"];
    rho_dp = values["rho_dp"];
    rho_dm = values["rho_dm"];
    rho_p1 = values["rho_p1"];
    rho_p2 = values["rho_p2"];
    rho_p3 = values["rho_p3"];
    offset = values["offset"];
    upper = values["upper"];
    lower = values["lower"];
    noise = values["noise"];
    dither_ratio = values["dither_ratio"];
    hold_gain = values.exists("hold_gain") ? values["hold_gain"] : 1.0;
    if (cf <= 0.0 || cx <= 0.0 || vref <= 0.0 || dither_ratio <= 0.0 || hold_gain <= 0.0 || noise < 0.0)
      $fatal(1, "stage_model: %s: cx, cf, vref, dither_ratio and hold_gain must be positive and noise not negative", path);
  endtask

  initial begin
    string path;
    longint seed;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "stage_model: +parameters=FILE is required");
    read_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed_state = 64'(seed) ^ 64'h9e3779b97f4a7c15;
    if (seed_state == 0) seed_state = 64'h9e3779b97f4a7c15;
    A_prev = gain_at(0.0);
    B_prev = 0.0;
    U_plus_prev = 0.0;
    U_minus_prev = 0.0;
    p1_prev = 0.0;
    p2_prev = 0.0;
    p3_prev = 0.0;
  end

  // OPEN-LOOP GAIN AGAINST SWING
  // A table that starts at zero swing or above is taken as even in the swing.
  function automatic real gain_at(real swing);
    int last = gain_swing.size() - 1;
    real x = (gain_swing[0] >= 0.0 && swing < 0.0) ? -swing : swing;
    if (x <= gain_swing[0]) return gain_aol[0];
    if (x >= gain_swing[last]) return gain_aol[last];
    for (int k = 0; k < last; k++)
      if (x <= gain_swing[k + 1])
        return gain_aol[k] + (gain_aol[k + 1] - gain_aol[k]) * (x - gain_swing[k]) / (gain_swing[k + 1] - gain_swing[k]);
    return gain_aol[last];
  endfunction

  // NOISE
  // Input-referred noise is an estimate from .noise; xorshift64 and Box-Muller draw it.
  function automatic real uniform();
    seed_state ^= seed_state << 13;
    seed_state ^= seed_state >> 7;
    seed_state ^= seed_state << 17;
    return (real'(seed_state >> 11) + 0.5) * 2.0 ** (-53);
  endfunction

  function automatic real gaussian();
    real u1 = uniform();
    real u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // ONE CONVERSION
  always @(posedge clk) begin
    real x_n, q, U_plus, U_minus, p1_sign, p2_sign, p3_sign;
    real C_T, R_C, D_n, P_n, D_memory, P_memory, A_ol, L, gamma, B_n, B_held, scaled;
    logic dp_n, dm_n;

    x_n = vin;
    if (noise > 0.0) x_n = vin + noise * gaussian();

    if (use_decisions) begin
      dp_n = dp_in;
      dm_n = dm_in;
    end else begin
      dp_n = vin > upper;
      dm_n = vin < lower;
    end
    q = real'(dp_n) - real'(dm_n);
    U_plus = s ? q : 0.0;
    U_minus = s ? 0.0 : q;
    p1_sign = p1 ? 1.0 : -1.0;
    p2_sign = p2 ? 1.0 : -1.0;
    p3_sign = p3 ? 1.0 : -1.0;

    // charges of this conversion
    C_T = cx + cf + cdp + cdm + cp1 + cp2 + cp3 + cm;
    R_C = cx * rho_x + cf * rho_f + cdp * rho_dp + cdm * rho_dm + cp1 * rho_p1 + cp2 * rho_p2 + cp3 * rho_p3;
    D_n = (cdp * U_plus + cdm * U_minus) * vref;
    P_n = (cp1 * p1_sign + cp2 * p2_sign + cp3 * p3_sign) * vref / dither_ratio;

    // charges the reset left from the previous conversion
    D_memory = (cdp * rho_dp * U_plus_prev + cdm * rho_dm * U_minus_prev) * vref;
    P_memory = (cp1 * rho_p1 * p1_prev + cp2 * rho_p2 * p2_prev + cp3 * rho_p3 * p3_prev) * vref / dither_ratio;

    // gain depends on B_n, so a few fixed-point steps
    B_n = 0.0;
    for (int step = 0; step < 4; step++) begin
      A_ol = gain_at(B_n);
      L = cf + C_T / A_ol;
      gamma = (cf * rho_f + R_C / A_prev) / L;
      B_n = cx * (1.0 - rho_x) / L * x_n
          - D_n / L
          + P_n / L
          + C_T * offset / L
          - R_C * offset / L
          + gamma * B_prev
          + D_memory / L
          - P_memory / L;
    end

    // what the next stage keeps of B_n
    B_held = hold_gain * B_n;
    scaled = B_held / vref * 4096.0;
    if (scaled > 4095.0) scaled = 4095.0;
    if (scaled < -4096.0) scaled = -4096.0;

    dp <= dp_n;
    dm <= dm_n;
    residue <= B_held;
    code <= 13'(int'(scaled));

    B_prev <= B_n;
    A_prev <= A_ol;
    U_plus_prev <= U_plus;
    U_minus_prev <= U_minus;
    p1_prev <= p1_sign;
    p2_prev <= p2_sign;
    p3_prev <= p3_sign;
  end

endmodule
