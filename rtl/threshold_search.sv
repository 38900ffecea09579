// Bisection of both sub-ADC thresholds for the thresholds bench, upper and lower conversions taken in turn.
module threshold_search #(
  parameter int WARMUP = 2,       // conversions at zero input first
  parameter int STEPS  = 10,      // conversions a threshold
  parameter int CENTRE = 2400,    // Vref/4 in codes of 62.5 uV
  parameter int SPAN   = 1024     // half the search window in codes
) (
  input  logic        clk,
  input  logic        rst_n,      // synchronous, active low
  input  logic        dp,
  input  logic        dm,
  output logic [13:0] code        // differential input, two's complement, 62.5 uV a code
);

  // Bracket ends are input magnitudes: low is never decided on its own side, high always is.
  int conversion;
  int upper_low, upper_high, lower_low, lower_high;

  // Conversion 0 takes its input before the first clock edge, so the state starts known.
  initial begin
    conversion = 0;
    upper_low  = CENTRE - SPAN;
    upper_high = CENTRE + SPAN;
    lower_low  = CENTRE - SPAN;
    lower_high = CENTRE + SPAN;
  end

  function automatic bit is_search(int index);
    return index >= WARMUP && index < WARMUP + 2 * STEPS;
  endfunction

  function automatic bit is_upper(int index);
    return ((index - WARMUP) % 2) == 0;
  endfunction

  // DECISIONS
  // The fall of CLK that ends conversion n registers its decisions, which stay valid until phic
  // falls later in phase 1, and sets up conversion n + 1. Conversion n + 1 searches the other
  // threshold, whose bracket this edge leaves alone.
  always @(negedge clk) begin
    if (!rst_n) begin
      conversion <= 1;
      upper_low  <= CENTRE - SPAN;
      upper_high <= CENTRE + SPAN;
      lower_low  <= CENTRE - SPAN;
      lower_high <= CENTRE + SPAN;
    end else begin
      if (is_search(conversion) && is_upper(conversion)) begin
        if (dp) upper_high <= (upper_low + upper_high) / 2;
        else    upper_low  <= (upper_low + upper_high) / 2;
      end else if (is_search(conversion)) begin
        if (dm) lower_high <= (lower_low + lower_high) / 2;
        else    lower_low  <= (lower_low + lower_high) / 2;
      end
      conversion <= conversion + 1;
    end
  end

  // INPUT
  always_comb begin
    if (!is_search(conversion))
      code = '0;
    else if (is_upper(conversion))
      code = 14'((upper_low + upper_high) / 2);
    else
      code = 14'(-((lower_low + lower_high) / 2));
  end

endmodule
