// Range control reset test
`timescale 1ns / 1fs

module range_ctrl_reset_tb;

  localparam real Period = 20.0;
  localparam int SettleCycles = 32;

  logic clk = 1'b0;
  logic rst_n, sel_high, sel_low, enable;
  logic tap_high, tap_low, settling;

  range_ctrl dut (.*);

  always #(Period / 2.0) clk = ~clk;

  logic pin_values[4] = '{1'b0, 1'b1, 1'bx, 1'bz};
  bit watching;
  int samples, unknown_outputs, wake_cycles, reported;

  // Read the outputs 1 fs after every event, once the time step has finished. Every
  // event of this test falls on a whole picosecond.
  always @(clk or rst_n or sel_high or sel_low or enable or tap_high or tap_low or settling) begin
    #0.000001;
    if (watching) begin
      samples++;
      if ($isunknown(tap_high) || $isunknown(tap_low) || $isunknown(settling)) begin
        unknown_outputs += $isunknown(tap_high) + $isunknown(tap_low) + $isunknown(settling);
        if (unknown_outputs <= 20)
          $display("reset_test: unknown output at %0.3f ns: taps %b%b settling %b, pins %b%b, enable %b, rst_n %b",
                   $realtime, tap_high, tap_low, settling, sel_high, sel_low, enable, rst_n);
      end
    end
  end

  // print a pass or fail line for the part just run
  function automatic void report(input string part);
    if (unknown_outputs == reported) $display("reset_test: %s: pass", part);
    else $display("reset_test: %s: FAIL, %0d unknown outputs", part, unknown_outputs - reported);
    reported = unknown_outputs;
  endfunction

  // give up long after the last case should have ended
  initial begin
    #400000.0;
    $display("reset_test: ran past 400 us without finishing");
    $fatal(1);
  end

  initial begin
    int known;
    bit known_enable;

    // hold reset from time 0 while the pins and enable take every value
    rst_n = 1'b0;
    sel_high = 1'bx;
    sel_low = 1'bx;
    enable = 1'bx;
    wake_cycles = dut.WakeCycles;
    watching = 1'b1;
    $display("reset_test: rst_n low from time 0, pins and enable through 0, 1, x and z");
    for (int high = 0; high < 4; high++)
      for (int low = 0; low < 4; low++)
        for (int on = 0; on < 4; on++) begin
          #(Period * 0.35);
          sel_high = pin_values[high];
          #(Period * 0.4);
          sel_low = pin_values[low];
          #(Period * 0.3);
          enable = pin_values[on];
          #(Period * 0.95);
        end
    report("held reset");

    // Release with each pin and enable state held under reset, at a spread of phases. A pin
    // that is x or z under reset takes a known value at release, because after release the
    // RTL holds the range on an unknown select and would hide what a netlist does. enable
    // rises 4 cycles after the release, so that every release also runs a wake count out.
    // The phases step by 0.28 ns to keep every event on a whole picosecond.
    $display("reset_test: releases from every pin and enable state, and resets at a spread of phases");
    known = 0;
    known_enable = 1'b0;
    for (int state = 0; state < 64; state++) begin
      sel_high = pin_values[state / 16];
      sel_low = pin_values[state / 4 % 4];
      enable = pin_values[state % 4];
      #(Period * 0.05 + 0.28 * state);
      if ($isunknown(sel_high) || $isunknown(sel_low)) begin
        {sel_high, sel_low} = 2'(known);
        known = (known + 1) % 4;
      end
      if ($isunknown(enable)) begin
        enable = known_enable;
        known_enable = !known_enable;
      end
      rst_n = 1'b1;
      repeat (4) @(posedge clk);
      #(Period * 0.3);
      enable = 1'b1;
      repeat (SettleCycles + wake_cycles + 8) @(posedge clk);
      #(Period * 0.03 + 0.28 * (63 - state));
      rst_n = 1'b0;
      repeat (3) @(posedge clk);
    end
    report("releases");

    $display("reset_test: %0d time steps read, 3 outputs each", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_test: done");
    $finish;
  end

endmodule
