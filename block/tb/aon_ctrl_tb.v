// ----------------------------------------------------------------------------
// aon_ctrl_tb.v
// Self-checking testbench of the always-on controller
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module aon_ctrl_tb;

  // Outputs {sw_en, iso_en, rst_main_n} in each state. The domain is
  // isolated, reset and switched off on three successive clocks, so
  // rst_main_n stays high in ISOLATE.
  localparam [2:0] HELD     = 3'b100,
                   ACTIVE   = 3'b101,
                   ISOLATE  = 3'b111,
                   RESET    = 3'b110,
                   OFF      = 3'b010,
                   POWER_UP = 3'b110,
                   RELEASE  = 3'b111;

  localparam [3:0] VERSION  = 4'd2;

  reg        clk           = 1'b0;
  reg        rst_n         = 1'b1;
  reg        wake_pin      = 1'b0;
  reg        sleep_req     = 1'b0;
  reg        pwr_good      = 1'b1;
  reg        cmp_load      = 1'b0;
  reg  [7:0] cmp_value     = 8'd0;
  reg        scratch_load  = 1'b0;
  reg  [7:0] scratch_value = 8'd0;
  wire       sw_en, iso_en, rst_main_n, wake_irq;
  wire [8:0] wake_offset;
  wire [7:0] scratch;
  wire [3:0] version;

  reg        irq      = 1'b0;
  reg        kept     = 1'b0;
  reg  [7:0] saved    = 8'd0;
  integer    clocks   = 0;
  integer    checks   = 0;
  integer    failures = 0;

  aon_ctrl dut (
    .clk           (clk),
    .rst_n         (rst_n),
    .wake_pin      (wake_pin),
    .sleep_req     (sleep_req),
    .pwr_good      (pwr_good),
    .cmp_load      (cmp_load),
    .cmp_value     (cmp_value),
    .scratch_load  (scratch_load),
    .scratch_value (scratch_value),
    .sw_en         (sw_en),
    .iso_en        (iso_en),
    .rst_main_n    (rst_main_n),
    .wake_irq      (wake_irq),
    .wake_offset   (wake_offset),
    .scratch       (scratch),
    .version       (version)
  );

  // 50 MHz, as constrained
  always #10 clk = ~clk;
  always @(posedge clk) clocks = clocks + 1;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  // One output or word, up to the 9 bits of wake_offset
  task automatic compare(input string state, input string name, input [8:0] got, input [8:0] want);
    checks = checks + 1;
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL clock %0d %s: %s is %0b, expected %0b", clocks, state, name, got, want);
    end
  endtask

  // The scratch word has no reset and is checked from its first write on.
  task automatic check(input string state, input [2:0] outputs);
    compare(state, "sw_en",      sw_en,      outputs[2]);
    compare(state, "iso_en",     iso_en,     outputs[1]);
    compare(state, "rst_main_n", rst_main_n, outputs[0]);
    compare(state, "wake_irq",   wake_irq,   irq);
    compare(state, "version", version, VERSION);
    if (kept) compare(state, "scratch", scratch, saved);
  endtask

  // Timer minus compare in ticks, negative after a pin wake before the target
  task automatic check_offset(input integer ticks);
    compare("ACTIVE", "wake_offset", wake_offset, ticks[8:0]);
  endtask

  // Inputs change and outputs are checked on the falling edge, half a clock
  // after the rising edge that moves the sequencer.
  task automatic run(input integer count, input string state, input [2:0] outputs);
    repeat (count) begin
      @(negedge clk);
      check(state, outputs);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------

  // Compare register, loaded for one clock in the given state
  task automatic load(input [7:0] value, input string state, input [2:0] outputs);
    cmp_value = value;
    cmp_load  = 1'b1;
    run(1, state, outputs);
    cmp_load  = 1'b0;
    cmp_value = 8'd0;
  endtask

  task automatic save(input [7:0] value);
    scratch_value = value;
    scratch_load  = 1'b1;
    saved         = value;
    kept          = 1'b1;
    run(1, "ACTIVE", ACTIVE);
    scratch_load  = 1'b0;
    scratch_value = 8'd0;
  endtask

  task automatic sleep(input integer off_clocks);
    sleep_req = 1'b1;
    run(1, "ISOLATE", ISOLATE);
    sleep_req = 1'b0;
    run(1, "RESET", RESET);
    pwr_good = 1'b0;
    run(off_clocks, "OFF", OFF);
  endtask

  task automatic wake(input from_timer, input integer wait_clocks);
    irq = from_timer;
    run(1, "POWER_UP", POWER_UP);
    wake_pin = 1'b0;
    run(wait_clocks, "POWER_UP", POWER_UP);
    pwr_good = 1'b1;
    run(1, "RELEASE", RELEASE);
    run(3, "ACTIVE", ACTIVE);
  endtask

  // --------------------------------------------------------------------------
  // Test
  // --------------------------------------------------------------------------

  initial begin
    // Reset, asserted before the first clock and released on a falling edge
    #1 rst_n = 1'b0;
    #4 check("reset", HELD);
    run(2, "reset", HELD);
    rst_n = 1'b1;
    run(3, "ACTIVE", ACTIVE);
    check_offset(0);

    // Scratch word, written twice and then held with scratch_load low
    save(8'hA5);
    save(8'h3C);
    run(2, "ACTIVE", ACTIVE);

    // Timer wake, compare 3: a tick every 16 clocks, so the timer reaches
    // the target after 48 clocks in OFF and the sequencer leaves on the next
    load(8'd3, "ACTIVE", ACTIVE);
    sleep(16 * 3 + 1);
    wake(1'b1, 4);
    check_offset(0);

    // Pin wake at a count of 5: two synchroniser clocks, POWER_UP on the
    // third, 195 ticks before the target
    load(8'd200, "ACTIVE", ACTIVE);
    sleep(16 * 5 + 1);
    wake_pin = 1'b1;
    run(2, "OFF", OFF);
    wake(1'b0, 2);
    check_offset(-195);

    // Timer wake, compare 0: the target is reached on the first clock in OFF
    load(8'd0, "ACTIVE", ACTIVE);
    sleep(1);
    wake(1'b1, 0);
    check_offset(0);

    // Target loaded below the count while off: at a count of 6 a target of
    // 4 wakes the domain on the next clock, 2 ticks late
    load(8'd200, "ACTIVE", ACTIVE);
    sleep(16 * 6 + 1);
    load(8'd4, "OFF", OFF);
    wake(1'b1, 1);
    check_offset(2);

    // Reset in OFF powers the domain before the next clock, clears the
    // timer and the compare register, and keeps the scratch word
    load(8'd200, "ACTIVE", ACTIVE);
    sleep(3);
    rst_n = 1'b0;
    irq   = 1'b0;
    #5 check("reset", HELD);
    run(2, "reset", HELD);
    rst_n = 1'b1;
    run(2, "ACTIVE", ACTIVE);
    check_offset(0);

    if (failures == 0) $display("PASS aon_ctrl_tb, %0d checks", checks);
    else               $display("END aon_ctrl_tb, %0d of %0d checks failed", failures, checks);
    $finish;
  end

endmodule
