// ============================================================================
// gyre_ctrl.sv            GYRE array code controller
// ============================================================================

module gyre_ctrl (
  input  logic        clk,
  input  logic        por_n,
  input  logic        en,
  input  logic        test,
  input  logic        more,
  input  logic [5:0]  code_in,
  output logic [62:0] therm,
  output logic        assist_en,
  output logic [5:0]  code_out
);

  localparam logic [5:0] CODE_MAX = 6'd63;

  // Reset synchroniser
  // en low or the power-on reset clears everything at once; the release
  // waits two clock edges.
  logic       enable;
  logic [1:0] enable_sync;
  logic       running;

  assign enable = en && por_n;

  always_ff @(posedge clk or negedge enable)
    if (!enable) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};

  assign running = enable_sync[1];

  // Mode capture
  // test is taken at the rising edge of en, while the clock domain is still
  // held in reset, so the mode never changes under a running loop. The
  // power-on reset clears it, so a part powered up with en high runs in
  // normal mode until en is toggled.
  logic test_mode;

  always_ff @(posedge en or negedge por_n)
    if (!por_n) test_mode <= 1'b0;
    else        test_mode <= test;

  // Next code
  logic       normal;
  logic       at_limit;
  logic [5:0] code, code_next;

  assign normal   = !test_mode;
  assign at_limit = more ? (code == CODE_MAX) : (code == 6'd0);

  always_comb begin
    if (!normal)       code_next = code_in;
    else if (at_limit) code_next = code;
    else if (more)     code_next = code + 6'd1;
    else               code_next = code - 6'd1;
  end

  // Settled-code tracking
  // A one-unit dither reverses at every step, so two reversals in a row mark
  // it. A loop whose sense settles slowly dithers over three codes in four
  // clocks without two reversals in a row, so eight clocks within a span of
  // two units mark it as well.
  logic       last_up, last_reversed, have_step;
  logic [1:0] limit_count;
  logic [5:0] span_low, span_high;
  logic [2:0] span_count;
  logic       step_up, reversed;
  logic [5:0] low_next, high_next;
  logic       span_broken;

  assign step_up     = more;
  assign reversed    = have_step && !at_limit && (step_up != last_up);
  assign low_next    = (code_next < span_low)  ? code_next : span_low;
  assign high_next   = (code_next > span_high) ? code_next : span_high;
  assign span_broken = (high_next - low_next) > 6'd2;

  always_ff @(posedge clk or negedge running)
    if (!running) begin
      code          <= '0;
      therm         <= '0;
      code_out      <= '0;
      last_up       <= 1'b0;
      last_reversed <= 1'b0;
      have_step     <= 1'b0;
      limit_count   <= '0;
      span_low      <= '0;
      span_high     <= '0;
      span_count    <= '0;
    end else begin
      code <= code_next;

      for (int unit = 0; unit < 63; unit++)
        therm[unit] <= (code_next > unit[5:0]);

      if (!normal) begin
        code_out <= code_in;
      end else begin
        // direction history
        if (!at_limit) begin
          last_up       <= step_up;
          have_step     <= 1'b1;
          last_reversed <= reversed;
        end

        // requests past either end
        if (at_limit && limit_count != 2'd2) limit_count <= limit_count + 2'd1;
        else if (!at_limit)                  limit_count <= '0;

        // three-code window
        if (span_broken) begin
          span_low   <= code_next;
          span_high  <= code_next;
          span_count <= '0;
        end else begin
          span_low  <= low_next;
          span_high <= high_next;
          if (span_count != 3'd7) span_count <= span_count + 3'd1;
        end

        // settled code
        if (at_limit && limit_count == 2'd1)
          code_out <= code;
        else if (reversed && last_reversed)
          code_out <= (code_next < code) ? code_next : code;
        else if (!span_broken && span_count == 3'd7 &&
                 (code_out < low_next || code_out > high_next))
          code_out <= low_next;
      end
    end

  assign assist_en = running && normal;

endmodule
