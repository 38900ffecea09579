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
  localparam int AW = L + 14;                  // code correlations, signed; 2^L terms of at most 4096
  localparam int SW = L + 13;                  // rounded squares, unsigned; 2^L terms of at most 4096
  localparam int CW = L + 1;                   // cycle counts
  localparam int VW = (L + 1 > 25) ? L + 1 : 25;   // divisor
  localparam int QW = 23;                      // quotient, the magnitude of a 24-bit estimate

  localparam logic [22:0]        GAIN_NOMINAL   = 23'd1048576;   // 4096 codes, stage gain 1
  localparam logic signed [21:0] WEIGHT_NOMINAL = 22'sd69905;    // 4096 / 15 codes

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

  // Offset terms
  // Each correlation adds 4096 plus or minus the code, a 13-bit value and a carry, so the upper bits
  // of an accumulator are a plain incrementer. A window of exactly 2^L terms then holds 2^(L + 12)
  // over the signed sum.
  logic [12:0] code_plus, code_minus;
  assign code_plus  = {!code[12], code[11:0]};   // 4096 + code
  assign code_minus = {code[12], ~code[11:0]};   // 4096 - code, less the carry

  // Upper bound of code squared in units of 4096: |code| rounded up to 8 codes, squared, rounded up
  // to 64. It overstates the spread of a tap by one or two percent at the smallest residues, which
  // keeps the tap test on the safe side.
  logic [11:0] code_ones;
  logic [9:0]  code_eighths;
  logic [19:0] eighths_square;
  logic [12:0] square_units;

  always_comb begin
    code_ones      = code[12] ? ~code[11:0] : code[11:0];
    code_eighths   = 10'(code_ones >> 3) + 10'(code[12] || (code_ones[2:0] != 0));
    eighths_square = code_eighths * code_eighths;
    square_units   = 13'(eighths_square >> 6) + 13'(eighths_square[5:0] != 0);
  end

  // CONTROL
  typedef enum logic [2:0] {PRIME, ACCUMULATE, LOAD, DIVIDE, UPDATE} state_t;
  state_t state;

  logic [CW-1:0] cycles, q_cycles;
  logic [2:0]    prime_count;
  logic          window_full;
  assign window_full = cycles == CW'(1) << L;

  // ACCUMULATORS
  logic [AW-1:0] weight_acc [3];
  logic [AW-1:0] tap_acc    [3];
  logic [AW-1:0] dac_acc;
  logic [SW-1:0] square_sum;
  logic          dac_positive;
  logic [12:0]   dac_term;
  assign dac_positive = bits_now[0] == (q > 0);
  assign dac_term     = (q == 0) ? 13'h1000 : dac_positive ? code_plus : code_minus;

  always_ff @(posedge clk) begin
    if (!rst_n || state == UPDATE) begin
      for (int j = 0; j < 3; j++) begin
        weight_acc[j] <= '0;
        tap_acc[j]    <= '0;
      end
      dac_acc    <= '0;
      square_sum <= '0;
      cycles     <= '0;
      q_cycles   <= '0;
    end else if (state == ACCUMULATE && !window_full) begin
      for (int j = 0; j < 3; j++) begin
        weight_acc[j] <= weight_acc[j] + AW'(bits_now[3 - j] ? code_plus : code_minus) + AW'(!bits_now[3 - j]);
        tap_acc[j]    <= tap_acc[j] + AW'(bits_before[3 - j] ? code_plus : code_minus) + AW'(!bits_before[3 - j]);
      end
      dac_acc <= dac_acc + AW'(dac_term) + AW'(q != 0 && !dac_positive);
      if (q != 0) q_cycles <= q_cycles + 1'b1;
      square_sum <= square_sum + SW'(square_units);
      cycles     <= cycles + 1'b1;
    end
  end

  // WINDOW SUMS
  // Signed, once the window is full
  logic signed [AW-1:0] weight_sum [3];
  logic signed [AW-1:0] tap_sum    [3];
  logic signed [AW-1:0] dac_sum;

  always_comb begin
    for (int j = 0; j < 3; j++) begin
      weight_sum[j] = weight_acc[j] - (AW'(1) << (L + 12));
      tap_sum[j]    = tap_acc[j] - (AW'(1) << (L + 12));
    end
    dac_sum = dac_acc - (AW'(1) << (L + 12));
  end

  // WINDOW AVERAGES, CODES x 2^8
  logic signed [21:0] weight_avg [3];
  logic signed [21:0] tap_avg    [3];
  logic signed [25:0] weight_total;
  logic [22:0]        gain_avg;        // 15 W, saturated, 0 where W is not positive
  logic               gain_positive;

  always_comb begin
    for (int j = 0; j < 3; j++) begin
      weight_avg[j] = 22'(weight_sum[j] >>> (L - 8));
      tap_avg[j]    = 22'(tap_sum[j] >>> (L - 8));
    end
    weight_total  = 26'(weight_avg[0]) + 26'(weight_avg[1]) + 26'(weight_avg[2]);
    gain_positive = weight_total > 0;
    gain_avg      = !gain_positive ? '0 : (weight_total > 26'sd1677721) ? '1 : 23'((weight_total <<< 2) + weight_total);
  end

  // D in sign and magnitude, codes x 2^8, of this window and of the last one with enough decisions.
  // Its magnitude is at most 2^20 because no code exceeds 4096.
  logic [20:0] dac_magnitude_new, dac_magnitude_kept;
  logic        dac_negative_new, dac_negative_kept;

  // SEQUENTIAL DIVIDER
  // Restoring, one quotient bit a cycle, on magnitudes. A job loads the dividend's upper part into
  // the remainder and its lower QW bits into the quotient register; an upper part not below the
  // divisor means a quotient of 2^QW or more, which saturates.
  //   job 0      D = -sum(code s q) 2^8 / N_q                 codes x 2^8
  //   job 1      delta = |D| 2^24 / (15 W)
  //   job 2 + 2j tap test: 9 S / |T_j| against |T_j|, both scaled by 2^(2 (12 - L)) and 2^(12 - L)
  //   job 3 + 2j tap_j = 15 |T_j| 2^24 / (15 W)
  // Magnitudes are ones' complements, one unit of the sum low for a negative sum, and a negative
  // result is the ones' complement of its magnitude; both stay far below the resolution.
  logic [VW-1:0]  remainder;
  logic [QW-1:0]  quotient;
  logic [VW-1:0]  divisor;
  logic           overflow;
  logic [4:0]     divide_count;
  logic [2:0]     job;
  logic [VW+1:0]  trial;
  assign trial = {1'b0, remainder, quotient[QW-1]} - {2'b0, divisor};

  logic [1:0]     tap_index;
  assign tap_index = (job[2:1] == 2'd0) ? 2'd0 : job[2:1] - 2'd1;

  logic [AW-2:0]  dac_magnitude, tap_magnitude;
  logic [24:0]    tap_test_magnitude;     // |T_j| x 2^(12 - L)
  logic [20:0]    tap_fraction_magnitude; // |T_j| x 2^(8 - L)
  logic [QW+VW:0] spread_square;          // 9 S x 2^(24 - 2L), rounded up
  logic [QW+VW:0] job_dividend;
  logic [VW-1:0]  job_divisor;
  logic           job_skip, job_negative;
  logic           q_enough;
  assign q_enough = q_cycles >= (CW'(1) << (L - MIN_Q_SHIFT));

  if (2 * L > 36) begin : gen_spread_down
    assign spread_square = (QW + VW + 1)'(9 * ((64'(square_sum) >> (2 * L - 36)) + 64'(square_sum[2*L-37:0] != 0)));
  end else begin : gen_spread_up
    assign spread_square = (QW + VW + 1)'(9 * (64'(square_sum) << (36 - 2 * L)));
  end

  always_comb begin
    dac_magnitude          = dac_sum[AW-1] ? ~dac_sum[AW-2:0] : dac_sum[AW-2:0];
    tap_magnitude          = tap_sum[tap_index][AW-1] ? ~tap_sum[tap_index][AW-2:0] : tap_sum[tap_index][AW-2:0];
    tap_test_magnitude     = 25'(tap_magnitude >> (L - 12));
    tap_fraction_magnitude = 21'(tap_magnitude >> (L - 8));

    job_dividend = '0;
    job_divisor  = VW'(gain_avg);
    job_negative = tap_sum[tap_index][AW-1];
    job_skip     = !gain_positive;
    case (job)
      3'd0: begin
        job_dividend = (QW + VW + 1)'(dac_magnitude) << 8;
        job_divisor  = VW'(q_cycles);
        job_negative = !dac_sum[AW-1];   // D is minus the mean of code s q
        job_skip     = !gain_positive || !q_enough;
      end
      3'd1: begin
        job_dividend = (QW + VW + 1)'(dac_magnitude_new) << 24;
        job_negative = dac_negative_new;
        job_skip     = !gain_positive || !q_enough;
      end
      3'd2, 3'd4, 3'd6: begin
        job_dividend = spread_square;
        job_divisor  = VW'(tap_test_magnitude);
        job_skip     = !gain_positive || tap_test_magnitude == 0;
      end
      default: begin
        job_dividend = ((QW + VW + 1)'(tap_fraction_magnitude) * 15) << 24;
      end
    endcase
  end

  logic [QW-1:0]      result_magnitude;
  logic signed [23:0] result;
  logic [2:0]         tap_pass;
  logic               dac_ready;
  assign result_magnitude = overflow ? '1 : {quotient[QW-2:0], !trial[VW+1]};
  assign result           = job_negative ? ~{1'b0, result_magnitude} : {1'b0, result_magnitude};

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      state        <= PRIME;
      prime_count  <= '0;
      job          <= '0;
      divide_count <= '0;
      tap_pass     <= '0;
      dac_ready    <= 1'b0;
      delta        <= '0;
      tap1         <= '0;
      tap2         <= '0;
      tap3         <= '0;
    end else begin
      case (state)
        // The first code after reset belongs to bits that have not been through the pipeline yet.
        PRIME: begin
          prime_count <= prime_count + 1'b1;
          if (prime_count == 3'(LATENCY)) state <= ACCUMULATE;
        end

        ACCUMULATE: if (window_full) begin
          job       <= '0;
          tap_pass  <= '0;
          dac_ready <= 1'b0;
          state     <= LOAD;
        end

        LOAD: begin
          if (job_skip) begin
            job <= job + 1'b1;
            if (job == 3'd7) state <= UPDATE;
          end else begin
            remainder    <= job_dividend[QW+VW-1:QW];
            quotient     <= job_dividend[QW-1:0];
            divisor      <= job_divisor;
            overflow     <= job_dividend[QW+VW:QW] >= (VW + 1)'(job_divisor);
            divide_count <= 5'(QW);
            state        <= DIVIDE;
          end
        end

        DIVIDE: begin
          if (!trial[VW+1]) begin
            remainder <= trial[VW-1:0];
            quotient  <= {quotient[QW-2:0], 1'b1};
          end else begin
            remainder <= {remainder[VW-2:0], quotient[QW-1]};
            quotient  <= {quotient[QW-2:0], 1'b0};
          end
          divide_count <= divide_count - 1'b1;
          if (divide_count == 5'd1) begin
            case (job)
              3'd0: begin
                dac_magnitude_new <= 21'(result_magnitude);
                dac_negative_new  <= job_negative;
                dac_ready          <= 1'b1;
              end
              3'd1:    delta <= result;
              3'd2, 3'd4, 3'd6:
                tap_pass[tap_index] <= !overflow && 25'(result_magnitude) < tap_test_magnitude;
              3'd3:    tap1 <= result;
              3'd5:    tap2 <= result;
              default: tap3 <= result;
            endcase
            job   <= job + 1'b1;
            state <= LOAD;
            if (job == 3'd7) state <= UPDATE;
          end
        end

        UPDATE: state <= ACCUMULATE;

        default: state <= PRIME;
      endcase
    end
  end

  // ESTIMATES
  logic [22:0]        gain_kept;
  logic signed [21:0] weight     [3];
  logic signed [21:0] tap_weight [3];
  assign gain = {1'b0, gain_kept};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      gain_kept          <= GAIN_NOMINAL;
      dac_magnitude_kept <= '0;
      dac_negative_kept  <= 1'b0;
      tap_applied        <= '0;
      gain_valid  <= 1'b0;
      delta_valid <= 1'b0;
      done        <= 1'b0;
      for (int j = 0; j < 3; j++) begin
        weight[j]     <= WEIGHT_NOMINAL;
        tap_weight[j] <= '0;
      end
    end else if (state == UPDATE) begin
      done       <= 1'b1;
      gain_valid <= gain_positive;
      if (gain_positive) begin
        gain_kept   <= gain_avg;
        tap_applied <= {tap_pass[0], tap_pass[1], tap_pass[2]};
        for (int j = 0; j < 3; j++) begin
          weight[j]     <= weight_avg[j];
          tap_weight[j] <= tap_pass[j] ? tap_avg[j] : '0;
        end
        if (dac_ready) begin
          dac_magnitude_kept <= dac_magnitude_new;
          dac_negative_kept  <= dac_negative_new;
          delta_valid        <= 1'b1;
        end
      end
    end
  end

  // CORRECTED CODE
  // Every term enters the sum as a possibly inverted operand, and the inversions' carries are
  // added as one count, so the per-sample path is one adder tree.
  logic [25:0]        term [9];
  logic [3:0]         inversions;
  logic [25:0]        correction;
  logic               dac_subtract, step_subtract;

  always_comb begin
    dac_subtract  = q < 0;
    step_subtract = (q < 0) != (bits_now[0] == dac_negative_kept);

    term[0] = 26'(code) << 8;
    for (int j = 0; j < 3; j++) begin
      term[1 + j] = 26'(weight[j]) ^ {26{bits_now[3 - j]}};
      term[4 + j] = 26'(tap_weight[j]) ^ {26{bits_before[3 - j]}};
    end
    term[7] = (q == 0) ? '0 : 26'(gain_kept) ^ {26{dac_subtract}};
    term[8] = (q == 0) ? '0 : 26'(dac_magnitude_kept) ^ {26{step_subtract}};

    inversions = 4'(bits_now[3]) + 4'(bits_now[2]) + 4'(bits_now[1])
               + 4'(bits_before[3]) + 4'(bits_before[2]) + 4'(bits_before[1])
               + 4'(q != 0 && dac_subtract) + 4'(q != 0 && step_subtract);

    correction = 26'(inversions);
    for (int k = 0; k < 9; k++) correction = correction + term[k];
  end

  always_ff @(posedge clk) begin
    if (!rst_n)
      corrected <= '0;
    else if ($signed(correction) > 26'sh7FFFFF)
      corrected <= 24'sh7FFFFF;
    else if ($signed(correction) < -26'sh7FFFFF)
      corrected <= -24'sh7FFFFF;
    else
      corrected <= 24'(correction);
  end

endmodule
