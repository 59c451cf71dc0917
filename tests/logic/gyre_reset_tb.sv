// ============================================================================
// gyre_reset_tb.sv        unknown controller outputs after power-on reset
// ============================================================================

`timescale 1ns / 1ps

module gyre_reset_tb;

  localparam real PERIOD  = 1000.0;
  localparam real RESOLVE = 2250.0;
  localparam real RELEASE = 4250.0;
  localparam real ENABLE  = 20250.0;
  localparam real FINISH  = 32000.0;

  // Power-up states of en and test: 0, 1, and unknown resolving to 0 or 1
  // while the reset is still held.
  localparam int STATES = 4;
  localparam int CLOCKS = 2;
  localparam int CASES  = STATES * STATES * CLOCKS;

  // Samples: twice in reset, four times after the release, and once after en
  // has been raised in every case.
  localparam int SAMPLES = 7;

  logic clk_free = 1'b0;
  logic por_n;
  int   unknown [CASES];

  always #(PERIOD / 2) clk_free = !clk_free;

  // Every pin is driven with a nonblocking assignment at time 0, so each flop
  // has reached its event control and sees por_n fall from its unknown start,
  // as it would with the pin held low from power-up.
  initial begin
    por_n <= 1'b0;
    #(RELEASE) por_n = 1'b1;
  end

  function automatic string state_name(input int state);
    case (state)
      0: return "0";
      1: return "1";
      2: return "x>0";
      default: return "x>1";
    endcase
  endfunction

  function automatic real sample_time(input int sample);
    case (sample)
      0:       return  1000.0;
      1:       return  3000.0;
      2:       return  4600.0;
      3:       return  5600.0;
      4:       return  6600.0;
      5:       return 14600.0;
      default: return 31600.0;
    endcase
  endfunction

  function automatic int unknown_bits(input logic [70:0] bits);
    int count = 0;
    for (int index = 0; index < 71; index++)
      if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
    return count;
  endfunction

  // --------------------------------------------------------------------------
  // One controller per power-up case, all starting unknown
  // --------------------------------------------------------------------------

  for (genvar index = 0; index < CASES; index++) begin : power_up
    localparam int EN_STATE   = index % STATES;
    localparam int TEST_STATE = (index / STATES) % STATES;
    localparam bit HELD_CLOCK = (index / (STATES * STATES)) != 0;

    logic        clk;
    logic        en;
    logic        test;
    logic        more;
    logic        allow;
    logic [5:0]  code_in;
    wire  [62:0] therm;
    wire         assist_en;
    wire  [5:0]  code_out;

    gyre_ctrl dut (
      .clk       (clk),
      .por_n     (por_n),
      .en        (en),
      .test      (test),
      .more      (more),
      .allow     (allow),
      .code_in   (code_in),
      .therm     (therm),
      .assist_en (assist_en),
      .code_out  (code_out)
    );

    // held clock: low until a clock after the release
    logic clock_on = 1'b0;
    assign clk = HELD_CLOCK ? (clock_on && clk_free) : clk_free;

    initial begin
      en      <= (EN_STATE == 0)   ? 1'b0 : (EN_STATE == 1)   ? 1'b1 : 1'bx;
      test    <= (TEST_STATE == 0) ? 1'b0 : (TEST_STATE == 1) ? 1'b1 : 1'bx;
      more    <= 1'bx;
      allow   <= 1'bx;
      code_in <= 6'bx;

      #(RESOLVE);
      if (EN_STATE == 2)   en = 1'b0;
      if (EN_STATE == 3)   en = 1'b1;
      if (TEST_STATE == 2) test = 1'b0;
      if (TEST_STATE == 3) test = 1'b1;
      code_in = 6'd11;
      allow   = 1'b1;

      @(posedge por_n);
      #(PERIOD) clock_on = 1'b1;
    end

    // the comparator decision, known once the reset is released
    always @(negedge clk_free)
      if (por_n === 1'b1) more = (int'($realtime / PERIOD) % 3) < 2;

    // release clamp low over two falling edges, once after the reset's
    // release and once after en has been raised
    initial begin
      #(8500.0)  allow = 1'b0;
      #(2000.0)  allow = 1'b1;
      #(13000.0) allow = 1'b0;
      #(2000.0)  allow = 1'b1;
    end

    initial begin
      #(ENABLE) en = 1'b1;
    end

    initial begin
      unknown[index] = 0;
      for (int sample = 0; sample < SAMPLES; sample++) begin
        #(sample_time(sample) - (sample ? sample_time(sample - 1) : 0.0));
        unknown[index] += unknown_bits({therm, assist_en, code_out, dut.test_mode});
      end
    end
  end

  // --------------------------------------------------------------------------
  // Count
  // --------------------------------------------------------------------------

  initial begin
    int total;

    #(FINISH);
    total = 0;
    for (int index = 0; index < CASES; index++) begin
      $display("CASE en=%s test=%s clock=%s unknown %0d",
               state_name(index % STATES), state_name((index / STATES) % STATES),
               (index / (STATES * STATES)) ? "held" : "free", unknown[index]);
      total += unknown[index];
    end
    $display("END gyre_reset_tb cases %0d unknown_outputs %0d", CASES, total);
    $finish;
  end

endmodule
