// Start-up calibration of the first stage: dither weights, DAC mismatch and first delayed taps by correlation, and the corrected code.
module calibration #(
  parameter int LATENCY     = 1,    // rising edges from a conversion's bits to its code
  parameter int CYCLES_LOG2 = 26,   // conversions in one accumulation window
  parameter int MIN_Q_SHIFT = 4     // delta needs at least 2^(CYCLES_LOG2 - MIN_Q_SHIFT) cycles with q not 0
) (
  input  logic               clk,
  input  logic               rst_n,         // synchronous, active low
  input  logic signed [12:0] code,          // backend code of the previous conversion
  input  logic               dp,
  input  logic               dm,
  output logic               p1,
  output logic               p2,
  output logic               p3,
  output logic               s,
  output logic signed [23:0] gain,          // 15 times the mean dither weight, codes x 2^8 (stage gain x 2^20)
  output logic signed [23:0] delta,         // DAC mismatch x 2^24
  output logic signed [23:0] tap1,          // first delayed tap of each dither bit, fraction of the weight x 2^24
  output logic signed [23:0] tap2,
  output logic signed [23:0] tap3,
  output logic [2:0]         tap_applied,   // {tap1, tap2, tap3} above three times their spread
  output logic               gain_valid,
  output logic               delta_valid,
  output logic               done,          // a window has been evaluated
  output logic signed [23:0] corrected      // corrected code of the previous conversion, codes x 2^8
);

  localparam int L  = CYCLES_LOG2;
  localparam int AW = L + 14;                         // code correlations, signed
  localparam int SW = L + 26;                         // sum of code squared, unsigned, even
  localparam int DW = (L + 22 > 50) ? L + 22 : 50;    // divider operands and quotient
  localparam int CW = L + 1;                          // cycle counts

  localparam logic signed [23:0] GAIN_NOMINAL   = 24'sd1048576;   // 4096 codes, stage gain 1
  localparam logic signed [23:0] WEIGHT_NOMINAL = 24'sd69905;     // 4096 / 15 codes
  localparam logic signed [23:0] LIMIT          = 24'sh7FFFFF;

  if (LATENCY < 1 || LATENCY > 7) begin : gen_latency_check
    $error("calibration: LATENCY out of range");
  end
  if (CYCLES_LOG2 < 12 || CYCLES_LOG2 > 30) begin : gen_length_check
    $error("calibration: CYCLES_LOG2 out of range");
  end

  // DITHER SOURCE
  dither_lfsr lfsr (.clk(clk), .rst_n(rst_n), .p1(p1), .p2(p2), .p3(p3), .s(s));

  // BIT PIPELINE
  // Entry k holds the bits that were on the outputs k + 1 rising edges ago.
  logic [3:0] bits_pipe [LATENCY + 1];

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      for (int k = 0; k <= LATENCY; k++) bits_pipe[k] <= '0;
    end else begin
      bits_pipe[0] <= {p1, p2, p3, s};
      for (int k = 1; k <= LATENCY; k++) bits_pipe[k] <= bits_pipe[k - 1];
    end
  end

  logic [3:0] bits_now, bits_before;   // {p1, p2, p3, s} of the sampled conversion and of the one before
  assign bits_now    = bits_pipe[LATENCY - 1];
  assign bits_before = bits_pipe[LATENCY];

  // SAMPLED CONVERSION
  logic signed [1:0] q;
  assign q = (dp && !dm) ? 2'sd1 : (dm && !dp) ? -2'sd1 : 2'sd0;

  logic signed [AW-1:0] code_wide;
  assign code_wide = AW'(code);

  logic [25:0] code_square;
  assign code_square = 26'(code * code);

  function automatic logic signed [AW-1:0] signed_by(input logic signed [AW-1:0] value, input logic bit_high);
    return bit_high ? value : -value;
  endfunction

  // CONTROL
  typedef enum logic [2:0] {PRIME, ACCUMULATE, ROOT, DIVIDE, UPDATE} state_t;
  state_t state;

  logic [CW-1:0] cycles, q_cycles;
  logic [2:0]    prime_count;
  logic          window_full;
  assign window_full = cycles == CW'(1) << L;

  // ACCUMULATORS
  logic signed [AW-1:0] weight_sum [3];
  logic signed [AW-1:0] tap_sum    [3];
  logic signed [AW-1:0] dac_sum;
  logic        [SW-1:0] square_sum;

  always_ff @(posedge clk) begin
    if (!rst_n || state == UPDATE) begin
      for (int j = 0; j < 3; j++) begin
        weight_sum[j] <= '0;
        tap_sum[j]    <= '0;
      end
      dac_sum    <= '0;
      square_sum <= '0;
      cycles     <= '0;
      q_cycles   <= '0;
    end else if (state == ACCUMULATE && !window_full) begin
      for (int j = 0; j < 3; j++) begin
        weight_sum[j] <= weight_sum[j] + signed_by(code_wide, bits_now[3 - j]);
        tap_sum[j]    <= tap_sum[j] + signed_by(code_wide, bits_before[3 - j]);
      end
      if (q != 0) begin
        dac_sum  <= dac_sum + signed_by(code_wide, bits_now[0] == (q > 0));
        q_cycles <= q_cycles + 1'b1;
      end
      square_sum <= square_sum + SW'(code_square);
      cycles     <= cycles + 1'b1;
    end
  end

  // WINDOW AVERAGES, CODES x 2^8
  logic signed [23:0] weight_avg [3];
  logic signed [23:0] tap_avg    [3];
  logic signed [25:0] gain_sum;
  logic signed [23:0] gain_avg;

  always_comb begin
    for (int j = 0; j < 3; j++) begin
      weight_avg[j] = 24'(weight_sum[j] >>> (L - 8));
      tap_avg[j]    = 24'(tap_sum[j] >>> (L - 8));
    end
    gain_sum = 26'(5) * (26'(weight_avg[0]) + 26'(weight_avg[1]) + 26'(weight_avg[2]));
    gain_avg = (gain_sum > 26'(LIMIT)) ? LIMIT : (gain_sum < 26'sd1) ? 24'sd0 : 24'(gain_sum);
  end

  // SQUARE ROOT OF THE SUM OF CODE SQUARED
  // Digit by digit, one result bit a cycle.
  logic [SW-1:0] root_rest, root_value, root_bit;

  // SEQUENTIAL DIVIDER
  // Restoring, one quotient bit a cycle, on magnitudes.
  logic [DW-1:0] divisor, remainder, quotient;
  logic [7:0]    divide_count;
  logic [2:0]    job;          // 0: dac step, 1: delta, 2 to 4: taps
  logic [1:0]    tap_index;
  assign tap_index = 2'(job - 3'd2);
  logic [DW:0]   trial;
  assign trial = {remainder[DW-2:0], quotient[DW-1]} - {1'b0, divisor};

  logic          job_negative, job_skip;
  logic [DW-1:0] job_dividend, job_divisor;
  logic [AW-1:0] dac_magnitude;
  logic [23:0]   dac_step_magnitude, tap_magnitude;
  logic          q_enough;
  assign q_enough = q_cycles >= (CW'(1) << (L - MIN_Q_SHIFT));

  logic signed [23:0] dac_step;         // 15 W delta, codes x 2^8
  logic signed [23:0] dac_step_new, delta_new;
  logic signed [23:0] tap_new [3];
  logic               delta_ready;

  always_comb begin
    dac_magnitude      = dac_sum[AW-1] ? -dac_sum : dac_sum;
    dac_step_magnitude = dac_step_new[23] ? -dac_step_new : dac_step_new;
    tap_magnitude      = '0;
    job_negative       = 1'b0;
    job_skip           = 1'b0;
    job_dividend       = '0;
    job_divisor        = DW'(gain_avg);
    case (job)
      3'd0: begin
        job_dividend = DW'(dac_magnitude) << 8;
        job_divisor  = DW'(q_cycles);
        job_negative = !dac_sum[AW-1];   // the DAC step is minus the mean of code s q
        job_skip     = !q_enough;
      end
      3'd1: begin
        job_dividend = DW'(dac_step_magnitude) << 24;
        job_negative = dac_step_new[23];
        job_skip     = !q_enough;
      end
      default: begin
        tap_magnitude = tap_avg[tap_index][23] ? -tap_avg[tap_index] : tap_avg[tap_index];
        job_dividend  = (DW'(tap_magnitude) * DW'(15)) << 24;
        job_negative  = tap_avg[tap_index][23];
      end
    endcase
  end

  function automatic logic signed [23:0] saturated(input logic [DW-1:0] magnitude, input logic negative);
    logic signed [23:0] limited;
    limited = (magnitude > DW'(LIMIT)) ? LIMIT : 24'(magnitude);
    return negative ? -limited : limited;
  endfunction

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= PRIME;
      prime_count  <= '0;
      root_rest    <= '0;
      root_value   <= '0;
      root_bit     <= '0;
      divisor      <= '0;
      remainder    <= '0;
      quotient     <= '0;
      divide_count <= '0;
      job          <= '0;
      dac_step_new <= '0;
      delta_new    <= '0;
      delta_ready  <= 1'b0;
      for (int j = 0; j < 3; j++) tap_new[j] <= '0;
    end else begin
      case (state)
        // The first code after reset belongs to bits that have not been through the pipeline yet.
        PRIME: begin
          prime_count <= prime_count + 1'b1;
          if (prime_count == 3'(LATENCY)) state <= ACCUMULATE;
        end

        ACCUMULATE: if (window_full) begin
          root_rest   <= square_sum;
          root_value  <= '0;
          root_bit    <= SW'(1) << (SW - 2);
          delta_ready <= 1'b0;
          state       <= ROOT;
        end

        ROOT: begin
          if (root_bit == 0) begin
            job          <= 3'd0;
            divide_count <= '0;
            state        <= DIVIDE;
          end else begin
            if (root_rest >= root_value + root_bit) begin
              root_rest  <= root_rest - (root_value + root_bit);
              root_value <= (root_value >> 1) + root_bit;
            end else begin
              root_value <= root_value >> 1;
            end
            root_bit <= root_bit >> 2;
          end
        end

        DIVIDE: begin
          if (job_skip || job_divisor == 0) begin
            if (job == 3'd4) state <= UPDATE;
            job <= job + 1'b1;
          end else if (divide_count == 0) begin
            remainder    <= '0;
            quotient     <= job_dividend;
            divisor      <= job_divisor;
            divide_count <= 8'(DW);
          end else begin
            if (!trial[DW]) begin
              remainder <= trial[DW-1:0];
              quotient  <= {quotient[DW-2:0], 1'b1};
            end else begin
              remainder <= {remainder[DW-2:0], quotient[DW-1]};
              quotient  <= {quotient[DW-2:0], 1'b0};
            end
            divide_count <= divide_count - 1'b1;
            if (divide_count == 8'd1) begin
              case (job)
                3'd0:    dac_step_new <= saturated({quotient[DW-2:0], !trial[DW]}, job_negative);
                3'd1: begin
                  delta_new   <= saturated({quotient[DW-2:0], !trial[DW]}, job_negative);
                  delta_ready <= 1'b1;
                end
                default: tap_new[tap_index] <= saturated({quotient[DW-2:0], !trial[DW]}, job_negative);
              endcase
              if (job == 3'd4) state <= UPDATE;
              job <= job + 1'b1;
            end
          end
        end

        UPDATE: state <= ACCUMULATE;

        default: state <= PRIME;
      endcase
    end
  end

  // ESTIMATES
  // The tap is kept only where its correlation exceeds three times the square root of the sum of
  // code squared, its own spread, plus one to stay strict after the root's rounding.
  logic signed [23:0] weight [3];
  logic signed [23:0] tap_weight [3];
  logic [AW-1:0]      tap_sum_magnitude [3];
  logic [SW+1:0]      tap_bound;
  assign tap_bound = (SW + 2)'(root_value + 1'b1) * (SW + 2)'(3);

  always_comb
    for (int j = 0; j < 3; j++) tap_sum_magnitude[j] = tap_sum[j][AW-1] ? -tap_sum[j] : tap_sum[j];

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      gain        <= GAIN_NOMINAL;
      delta       <= '0;
      dac_step    <= '0;
      tap1        <= '0;
      tap2        <= '0;
      tap3        <= '0;
      tap_applied <= '0;
      gain_valid  <= 1'b0;
      delta_valid <= 1'b0;
      done        <= 1'b0;
      for (int j = 0; j < 3; j++) begin
        weight[j]     <= WEIGHT_NOMINAL;
        tap_weight[j] <= '0;
      end
    end else if (state == UPDATE) begin
      done       <= 1'b1;
      gain_valid <= gain_avg > 0;
      if (gain_avg > 0) begin
        gain <= gain_avg;
        tap1 <= tap_new[0];
        tap2 <= tap_new[1];
        tap3 <= tap_new[2];
        for (int j = 0; j < 3; j++) begin
          weight[j]          <= weight_avg[j];
          tap_applied[2 - j] <= (SW + 2)'(tap_sum_magnitude[j]) > tap_bound;
          tap_weight[j]      <= ((SW + 2)'(tap_sum_magnitude[j]) > tap_bound) ? tap_avg[j] : '0;
        end
        if (delta_ready) begin
          delta       <= delta_new;
          dac_step    <= dac_step_new;
          delta_valid <= 1'b1;
        end
      end
    end
  end

  // CORRECTED CODE
  logic signed [27:0] correction, dac_weight;

  always_comb begin
    dac_weight = 28'(gain) + (bits_now[0] ? 28'(dac_step) : -28'(dac_step));
    correction = 28'(code) <<< 8;
    for (int j = 0; j < 3; j++) begin
      correction = correction - (bits_now[3 - j] ? 28'(weight[j]) : -28'(weight[j]));
      correction = correction - (bits_before[3 - j] ? 28'(tap_weight[j]) : -28'(tap_weight[j]));
    end
    if (q > 0)      correction = correction + dac_weight;
    else if (q < 0) correction = correction - dac_weight;
  end

  always_ff @(posedge clk) begin
    if (!rst_n)
      corrected <= '0;
    else if (correction > 28'(LIMIT))
      corrected <= LIMIT;
    else if (correction < -28'(LIMIT))
      corrected <= -LIMIT;
    else
      corrected <= 24'(correction);
  end

endmodule
