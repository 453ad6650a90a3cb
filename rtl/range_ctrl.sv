// Range control
`timescale 1ns / 1ps

module range_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic sel_high,
    input  logic sel_low,
    output logic tap_high,
    output logic tap_low,
    output logic settling
);

  localparam int SettleCycles = 32;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] high_sync;
  logic [1:0] low_sync;
  logic       want_high;
  logic       want_low;
  logic       target_high;
  logic       next_target;
  logic [4:0] count;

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
      settling <= 1'b1;
    end else if (next_target != target_high) begin
      count    <= 5'(SettleCycles - 1);
      settling <= 1'b1;
    end else if (count != 0) begin
      count <= count - 1'b1;
    end else begin
      settling <= 1'b0;
    end

endmodule
