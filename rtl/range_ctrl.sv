// Range control
`timescale 1ns / 1ps

module range_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sel_high,
    input  logic sel_low,
    input  logic enable,
    output logic tap_high,
    output logic tap_low,
    output logic settling
);

  localparam int SettleCycles = 32;

  // Hold settling this long after the synchronised rise of enable. It must cover the bias
  // start-up and five coupling time constants at ss_cold (at least 140 cycles at 50 MHz).
  localparam int WakeCycles = 160;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] high_sync;
  logic [1:0] low_sync;
  logic       want_high;
  logic       want_low;
  logic       target_high;
  logic       next_target;
  logic [4:0] count;
  logic       changing;
  logic [1:0] enable_sync;
  logic       awake;
  logic [7:0] wake_count;
  logic       waking;

  // synchronise reset release
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // synchronise the select pins
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      high_sync <= 2'b00;
      low_sync  <= 2'b00;
    end else begin
      high_sync <= {high_sync[0], sel_high};
      low_sync  <= {low_sync[0], sel_low};
    end

  // decode 10 and 01, hold on 00 and 11
  assign want_high = high_sync[1] & ~low_sync[1];
  assign want_low  = low_sync[1] & ~high_sync[1];

  always_comb begin
    next_target = target_high;
    if (want_high) next_target = 1'b1;
    if (want_low) next_target = 1'b0;
  end

  // Turn the new tap on one cycle before the old one turns off. reset_n
  // falls as soon as rst_n does, so a reset never waits for the clock.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      target_high <= 1'b1;
      tap_high    <= 1'b1;
      tap_low     <= 1'b0;
    end else begin
      target_high <= next_target;
      if (target_high) begin
        tap_high <= 1'b1;
        if (tap_high) tap_low <= 1'b0;
      end else begin
        tap_low <= 1'b1;
        if (tap_low) tap_high <= 1'b0;
      end
    end

  // hold settling for 32 cycles after reset and after every change
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count    <= 5'(SettleCycles - 1);
      changing <= 1'b1;
    end else if (next_target != target_high) begin
      count    <= 5'(SettleCycles - 1);
      changing <= 1'b1;
    end else if (count != 0) begin
      count <= count - 1'b1;
    end else begin
      changing <= 1'b0;
    end

  // Clear the enable synchroniser as soon as enable falls, so that a pulse shorter than a
  // cycle is never missed. The pair holds while reset is asserted, so that a wake under
  // reset is counted from after the release rather than lost.
  always_ff @(posedge clk or negedge enable)
    if (!enable) enable_sync <= 2'b00;
    else if (reset_n) enable_sync <= {enable_sync[0], 1'b1};

  assign awake = enable_sync[1];

  // Set waking as soon as the synchronised enable falls, and count the wake from its rise.
  // A reset ends a wake count that is already running and leaves its own 32 cycles, but a
  // wake that has not reached its synchronised rise is kept through the reset.
  always_ff @(posedge clk or negedge awake)
    if (!awake) waking <= 1'b1;
    else if (!reset_n || wake_count == 0) waking <= 1'b0;

  // The count is loaded on the clock, because awake stays low for at least one whole
  // cycle before its rise, and only waking needs the asynchronous set.
  always_ff @(posedge clk)
    if (!awake) wake_count <= 8'(WakeCycles - 1);
    else if (!reset_n) wake_count <= 8'd0;
    else if (wake_count != 0) wake_count <= wake_count - 1'b1;

  // settle until both counts have ended
  assign settling = changing | waking;

endmodule
