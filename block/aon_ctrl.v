// ----------------------------------------------------------------------------
// aon_ctrl.v
// Always-on controller of a switched power domain, on the irstack HV cells
// ----------------------------------------------------------------------------
//
// A wake-up timer (prescaler and 8-bit counter against a compare register),
// a two-stage synchroniser on the asynchronous wake pin, and a power
// sequencer that takes the main domain down and up again:
//
//   ACTIVE --sleep_req--> ISOLATE --> RESET --> OFF
//   OFF --timer reached or wake--> POWER_UP --pwr_good--> RELEASE --> ACTIVE
//
// The timer has reached its target once it is at or above the compare
// register, so a target loaded at or below the present count wakes the
// domain on the next clock instead of waiting for the count to wrap.
//
// Every register but the scratch word clears on rst_n low and maps to
// hv_dfrbp_1 with its RESET_B on rst_n. While rst_n is low the domain is
// powered, not isolated and held in reset. The scratch word has no reset,
// so a value saved in it survives a sleep and a reset of the controller.
// Its flip-flops are hv_dfrbp_1 with RESET_B tied high by hv_tiehi.

module aon_ctrl (
  input  wire       clk,           // always-on clock
  input  wire       rst_n,         // active-low reset of the always-on domain
  input  wire       wake_pin,      // asynchronous wake request
  input  wire       sleep_req,     // the main domain asks to be switched off
  input  wire       pwr_good,      // the main domain's supply is up
  input  wire       cmp_load,      // load cmp_value into the compare register
  input  wire [7:0] cmp_value,     // wake-up time in prescaler ticks
  input  wire       scratch_load,  // load scratch_value into the scratch word
  input  wire [7:0] scratch_value, // word the main domain keeps over a sleep
  output wire       sw_en,         // gate of the NMOS footer switch, high to power the domain
  output wire       iso_en,        // isolation of the main domain's outputs
  output wire       rst_main_n,    // reset of the main domain, active low
  output reg        wake_irq,      // the last wake came from the timer (1) or the pin (0)
  output wire [8:0] wake_offset,   // timer minus compare, in ticks, two's complement
  output reg  [7:0] scratch,       // scratch word, not reset
  output wire [3:0] version        // strapped revision of the controller
);

  localparam [2:0] ACTIVE   = 3'd0,
                   ISOLATE  = 3'd1,
                   RESET    = 3'd2,
                   OFF      = 3'd3,
                   POWER_UP = 3'd4,
                   RELEASE  = 3'd5;

  localparam [3:0] VERSION  = 4'd2;

  assign version = VERSION;

  // Wake pin, two stages
  reg wake_meta, wake_sync;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      wake_meta <= 1'b0;
      wake_sync <= 1'b0;
    end else begin
      wake_meta <= wake_pin;
      wake_sync <= wake_meta;
    end

  // Compare register
  reg [7:0] compare;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)        compare <= 8'd0;
    else if (cmp_load) compare <= cmp_value;

  // Scratch word
  always @(posedge clk)
    if (scratch_load) scratch <= scratch_value;

  // Sequencer state
  reg [2:0] state;
  wire      off = (state == OFF);

  // Prescaler: one tick every 16 clocks while the domain is off
  reg [3:0] prescale;
  wire      tick = off & (&prescale);
  always @(posedge clk or negedge rst_n)
    if (!rst_n)   prescale <= 4'd0;
    else if (off) prescale <= prescale + 4'd1;
    else          prescale <= 4'd0;

  // Wake-up timer, counts ticks while off. It clears as a sleep begins
  // rather than whenever the domain is on, and holds its count from a wake
  // to the next sleep, so that the main domain can read wake_offset.
  reg  [7:0] timer;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)                 timer <= 8'd0;
    else if (state == ISOLATE)  timer <= 8'd0;
    else if (tick)              timer <= timer + 8'd1;

  // Target compare, through a subtractor
  wire [8:0] difference = {1'b0, timer} - {1'b0, compare};
  wire       reached    = off & ~difference[8];

  assign wake_offset = difference;

  // Sequencer, with its outputs registered from the next state so that
  // none of them glitches
  reg [2:0] next;
  always @(*) begin
    next = state;
    case (state)
      ACTIVE:   if (sleep_req) next = ISOLATE;
      ISOLATE:  next = RESET;
      RESET:    next = OFF;
      OFF:      if (reached | wake_sync) next = POWER_UP;
      POWER_UP: if (pwr_good) next = RELEASE;
      RELEASE:  next = ACTIVE;
      default:  next = ACTIVE;
    endcase
  end

  reg iso_q, rst_main_q, off_q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state      <= ACTIVE;
      wake_irq   <= 1'b0;
      iso_q      <= 1'b0;
      rst_main_q <= 1'b0;
      off_q      <= 1'b0;
    end else begin
      state      <= next;
      iso_q      <= (next != ACTIVE);
      rst_main_q <= (next == ACTIVE) | (next == ISOLATE) | (next == RELEASE);
      off_q      <= (next == OFF);
      if (off & (reached | wake_sync)) wake_irq <= reached;
    end

  // The footer switch's gate is driven by hv_inv_4, the library's strongest
  // inverter, for its large gate load. The domain is powered from reset on.
  hv_inv_4 u_sw_drv (.A(off_q), .Y(sw_en));

  assign iso_en     = iso_q;
  assign rst_main_n = rst_main_q;

endmodule
