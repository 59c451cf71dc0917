// ============================================================================
// gyre_ctrl.sv            GYRE array code controller
// ============================================================================

module gyre_ctrl (
  input  logic        clk,
  input  logic        por_n,
  input  logic        en,
  input  logic        test,
  input  logic        more,
  input  logic        allow,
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

  // Release clamp sample
  logic clamped;

  // one falling-edge flop, since two rising-edge flops would cut a partial release again below the load
  always_ff @(negedge clk or negedge running)
    if (!running) clamped <= 1'b0;
    else          clamped <= !allow;

  // Next code
  // While the release clamp holds the array off, more than half of the code
  // is removed at each clock, so the code reaches a light load's code within
  // a few clocks instead of one unit a clock.
  logic       normal;
  logic       fast;
  logic       at_limit;
  logic [5:0] code, code_next;

  assign normal   = !test_mode;
  assign fast     = clamped && (code != 6'd0);
  assign at_limit = more ? (code == CODE_MAX) : (code == 6'd0);

  always_comb begin
    if (!normal)       code_next = code_in;
    else if (fast)     code_next = (code - 6'd1) >> 1;
    else if (at_limit) code_next = code;
    else if (more)     code_next = code + 6'd1;
    else               code_next = code - 6'd1;
  end

  // Settled-code tracking
  // A one-unit dither reverses at every step, so two reversals in a row mark
  // it. A loop whose sense settles slowly dithers over three codes in four
  // clocks without two reversals in a row, so a window of the last eight
  // codes marks it as well. Between fast steps the code moves by at most one
  // a clock, so the window spans four codes or more exactly when it holds all
  // four values of code[1:0], and two bits a code are enough to find its
  // lowest code. A fast step therefore restarts the tracking, and the window
  // is read only once it holds no code from before the step.
  logic            last_up, last_reversed, have_step;
  logic [1:0]      limit_count;
  logic [2:0]      stale;
  logic [5:0][1:0] history;
  logic            step_up, reversed;
  logic [3:0]      recent_set, older_set;
  logic [1:0]      recent_start, older_start, above_lowest;
  logic            window_full, span_held, lowest_held;
  logic [5:0]      lowest;

  // values of code[1:0] present among four codes
  function automatic logic [3:0] residues(input logic [3:0][1:0] codes);
    residues = '0;
    for (int index = 0; index < 4; index++) residues[codes[index]] = 1'b1;
  endfunction

  // the value of code[1:0] at the lowest code of a span of at most three
  function automatic logic [1:0] span_start(input logic [3:0] present);
    span_start = '0;
    for (int value = 0; value < 4; value++)
      if (present[value] && !present[(value + 3) % 4]) span_start = 2'(value);
  endfunction

  assign step_up  = more;
  assign reversed = have_step && !at_limit && (step_up != last_up);

  // The window holds code_next, code and the six codes before it, in two
  // halves. Its lowest code must be reached in both halves, so a code passed
  // once on the way into the span is not loaded.
  assign recent_set   = residues({code_next[1:0], code[1:0], history[0], history[1]});
  assign older_set    = residues({history[2], history[3], history[4], history[5]});
  assign recent_start = span_start(recent_set);
  assign older_start  = span_start(older_set);
  assign span_held    = (recent_set | older_set) != 4'hf;
  assign lowest_held  = recent_start == older_start;
  assign above_lowest = code_next[1:0] - recent_start;
  assign lowest       = code_next - {4'd0, above_lowest};
  assign window_full  = stale == 3'd0;

  always_ff @(posedge clk or negedge running)
    if (!running) begin
      code          <= '0;
      therm         <= '0;
      code_out      <= '0;
      last_up       <= 1'b0;
      last_reversed <= 1'b0;
      have_step     <= 1'b0;
      limit_count   <= '0;
      stale         <= '0;
      history       <= '0;
    end else begin
      code    <= code_next;
      history <= {history[4:0], code[1:0]};

      for (int unit = 0; unit < 63; unit++)
        therm[unit] <= (code_next > unit[5:0]);

      if (!normal) begin
        code_out <= code_in;
      end else if (fast) begin
        // tracking restarts, all six history codes now stale
        have_step     <= 1'b0;
        last_reversed <= 1'b0;
        limit_count   <= '0;
        stale         <= 3'd6;
      end else begin
        if (!window_full) stale <= stale - 3'd1;

        // direction history
        if (!at_limit) begin
          last_up       <= step_up;
          have_step     <= 1'b1;
          last_reversed <= reversed;
        end

        // requests past either end
        if (at_limit && limit_count != 2'd2) limit_count <= limit_count + 2'd1;
        else if (!at_limit)                  limit_count <= '0;

        // settled code
        // Once the code has stayed within three codes for eight clocks, the
        // window alone sets code_out, so the quicker rules cannot move it
        // while the code dithers.
        if (window_full && span_held) begin
          if (lowest_held) code_out <= lowest;
        end else if (at_limit && limit_count == 2'd1) begin
          code_out <= code;
        end else if (reversed && last_reversed) begin
          code_out <= (code_next < code) ? code_next : code;
        end
      end
    end

  assign assist_en = running && normal;

endmodule
