// Range control testbench
`timescale 1ns / 1fs

module range_ctrl_tb;

  localparam real Period = 20.0;
  localparam real Step = 0.005;
  localparam int SettleCycles = 32;
  localparam int SweepCases = 16;
  localparam int Seed = 11;

  // RF tone, LO and IF reference over one 100 ns period of 20000 steps
  localparam real Pi = 3.14159265358979;
  localparam int PeriodSteps = 20000;
  localparam int RfCycles = 244;
  localparam int LoCycles = 243;
  localparam int WindowSteps = 4 * PeriodSteps;
  localparam real RfAmplitude = 4.47e-3;
  localparam real StepTargetDb = 12.04;
  localparam real StepToleranceDb = 0.5;

  // check groups
  localparam int Reset = 0;
  localparam int Decode = 1;
  localparam int Sweep = 2;
  localparam int MidReset = 3;
  localparam int Overlap = 4;
  localparam int BothOff = 5;
  localparam int Unloaded = 6;
  localparam int Settling = 7;
  localparam int Sequence = 8;
  localparam int IfStep = 9;
  localparam int Start = 10;
  localparam int EnablePulse = 11;
  localparam int EnableChange = 12;
  localparam int EnableReset = 13;
  localparam int Wake = 14;
  localparam int Immediate = 15;
  localparam int Groups = 16;

  logic clk = 1'b0;
  logic rst_n, sel_high, sel_low, enable;
  logic tap_high, tap_low, settling;
  real rf, lo, vdd, if_p, if_n;
  logic unloaded;

  range_ctrl dut (.*);

  mixer_model model (.*);

  always #(Period / 2.0) clk = ~clk;

  int checks[Groups];
  int failures[Groups];
  string group_name[Groups];
  int seed = Seed;
  bit present_high;
  int tap_events;
  int wake_cycles;
  int case_failures;

  // samples after each edge of one case, index 1 is the first edge
  logic sample_high[0:511];
  logic sample_low[0:511];
  logic sample_settling[0:511];

  // IF window
  bit tone_on;
  int window_left;
  real sum_cos, sum_sin;

  initial begin
    group_name[Reset]    = "reset gives the high range";
    group_name[Decode]   = "10 high, 01 low, 00 and 11 hold";
    group_name[Sweep]    = "select at swept phases of clk";
    group_name[MidReset] = "reset in the middle of a change";
    group_name[Overlap]  = "change while settling is high";
    group_name[BothOff]  = "never both taps off";
    group_name[Unloaded] = "model never unloaded";
    group_name[Settling] = "settling exactly 32 cycles";
    group_name[Sequence] = "new tap on one cycle before old off";
    group_name[IfStep]   = "IF steps 12.04 dB with the range";
    group_name[Start]    = "case starts settled in its range";
    group_name[EnablePulse]  = "enable pulses keep the range";
    group_name[EnableChange] = "enable low during a change";
    group_name[EnableReset]  = "enable low during reset";
    group_name[Wake]         = "settling held for the wake count";
    group_name[Immediate]    = "settling rises with enable, unclocked";
  end

  function automatic void check(input int group, input bit ok, input string what);
    checks[group]++;
    if (!ok) begin
      failures[group]++;
      $display("logic: FAIL at %0.3f ns: %s", $realtime, what);
    end
  endfunction

  function automatic real uniform();
    uniform = $unsigned($random(seed)) / 4294967296.0;
  endfunction

  function automatic bit decode(input bit [1:0] pins, input bit high);
    case (pins)
      2'b10:   decode = 1'b1;
      2'b01:   decode = 1'b0;
      default: decode = high;
    endcase
  endfunction

  // print a case's progress and its result
  function automatic void begin_case(input string label);
    $display("logic: case %s", label);
    case_failures = total(1'b1);
  endfunction

  function automatic void end_case(input string label);
    if (total(1'b1) == case_failures) $display("logic: case %s: pass", label);
    else $display("logic: case %s: FAIL, %0d checks failed", label, total(1'b1) - case_failures);
  endfunction

  function automatic string range_name(input bit high);
    range_name = high ? "high" : "low";
  endfunction

  function automatic int total(input bit failed);
    total = 0;
    for (int group = 0; group < Groups; group++) total += failed ? failures[group] : checks[group];
  endfunction

  // Check 1 fs after every event on a pin, once the time step has finished. Nothing
  // in this bench moves at a 1 fs offset from a clock edge, a reset or an enable edge.
  always @(tap_high or tap_low) tap_events++;

  always @(clk or rst_n or sel_high or sel_low or enable or tap_high or tap_low) begin
    #0.000001;
    check(BothOff, tap_high === 1'b1 || tap_low === 1'b1,
          $sformatf("taps read %b%b", tap_high, tap_low));
  end

  // read the model's unloaded output one step after each change of the taps
  always @(tap_high or tap_low) begin
    #(Step);
    check(Unloaded, unloaded === 1'b0, $sformatf("model unloaded reads %b", unloaded));
  end

  always @(unloaded)
    if (unloaded !== 1'b0)
      check(Unloaded, 1'b0, $sformatf("model unloaded went to %b", unloaded));

  // drive RF and LO every step, and take the 10 MHz DFT over a window
  initial begin
    int index, phase;
    real difference;
    rf = 0.0;
    lo = 1.0;
    vdd = 1.8;
    index = 0;
    wait (tone_on);
    while (tone_on) begin
      phase = index % PeriodSteps;
      rf = RfAmplitude * $sin(2.0 * Pi * RfCycles * phase / PeriodSteps);
      lo = $sin(2.0 * Pi * LoCycles * phase / PeriodSteps);
      if (window_left > 0) begin
        difference = if_p - if_n;
        sum_cos += difference * $cos(2.0 * Pi * phase / PeriodSteps);
        sum_sin += difference * $sin(2.0 * Pi * phase / PeriodSteps);
        window_left--;
      end
      index++;
      #(Step);
    end
    rf = 0.0;
    lo = 1.0;
  end

  task automatic measure_if(output real amplitude);
    sum_cos = 0.0;
    sum_sin = 0.0;
    window_left = WindowSteps;
    wait (window_left == 0);
    amplitude = 2.0 * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) / WindowSteps;
  endtask

  task automatic sample_edges(input int count);
    for (int edge_index = 1; edge_index <= count; edge_index++) begin
      @(posedge clk);
      #1.0;
      sample_high[edge_index] = tap_high;
      sample_low[edge_index] = tap_low;
      sample_settling[edge_index] = settling;
    end
  endtask

  // Compare the samples with the range control's rules. The range changes on each acting
  // edge (0 for none). After every edge the tap of the range held before it is on, and the
  // other tap is on only if it was on and that tap was still off. Settling is high from an
  // acting edge to the 32nd edge after it, and after a release to the 32nd edge after the
  // second one, which releases the synchronised reset. With enable pulled low before edge
  // off_edge, settling is also high from that edge to the end of the wake count, which
  // starts at wake_edge, the synchronised rise (0 for no enable low).
  task automatic check_case(input int last, input bit old_high, input int first_acting,
                            input int second_acting, input bit after_release, input int off_edge,
                            input int wake_edge, input int group, input string label);
    bit target, high, low, next_high, next_low, expect_settling;
    bit sequence_ok, settling_ok, range_ok;
    target = old_high;
    high = old_high;
    low = !old_high;
    sequence_ok = 1'b1;
    settling_ok = 1'b1;
    for (int edge_index = 1; edge_index <= last; edge_index++) begin
      next_high = target | (high & !low);
      next_low = !target | (low & !high);
      high = next_high;
      low = next_low;
      if (edge_index == first_acting || edge_index == second_acting) target = !target;
      expect_settling = (after_release && edge_index < 2 + SettleCycles) ||
          (first_acting > 0 && edge_index >= first_acting && edge_index < first_acting + SettleCycles) ||
          (second_acting > 0 && edge_index >= second_acting && edge_index < second_acting + SettleCycles) ||
          (off_edge > 0 && edge_index >= off_edge && edge_index < wake_edge + wake_cycles);
      if (sample_high[edge_index] !== high || sample_low[edge_index] !== low) sequence_ok = 1'b0;
      if (sample_settling[edge_index] !== expect_settling) settling_ok = 1'b0;
    end
    range_ok = sample_high[last] === target && sample_low[last] === !target;
    check(group, range_ok, {label, ": ends outside the ", range_name(target), " range"});
    check(Sequence, sequence_ok, {label, ": taps out of sequence"});
    check(off_edge > 0 ? Wake : Settling, settling_ok, {label, ": settling not high for exactly its cycles"});
    present_high = target;
  endtask

  // Release rst_n between edges, with the pins holding the high range.
  task automatic release_reset(input string label);
    #(Period / 2.0);
    rst_n = 1'b1;
    sample_edges(SettleCycles + 4);
    check_case(SettleCycles + 4, 1'b1, 0, 0, 1'b1, 0, 0, Reset, label);
  endtask

  // Start each case settled in the range that the bench expects. After a miss, wait up to a
  // wake count for settling to fall and reset if it does not, so that one miss cannot stop the bench.
  task automatic start_settled(input string label);
    bit ok;
    ok = settling === 1'b0 && tap_high === present_high && tap_low === !present_high;
    check(Start, ok, {label, ": does not start settled in the ", range_name(present_high), " range"});
    if (!ok) begin
      for (int edge_index = 0; edge_index < wake_cycles + 8 && settling !== 1'b0; edge_index++) begin
        @(posedge clk);
        #1.0;
      end
      if (settling === 1'b0 && (tap_high ^ tap_low) === 1'b1) begin
        present_high = tap_high;
      end else begin
        #(Period / 2.0);
        rst_n = 1'b0;
        enable = 1'b1;
        {sel_high, sel_low} = 2'b10;
        repeat (2) @(posedge clk);
        #(Period / 2.0);
        rst_n = 1'b1;
        repeat (SettleCycles + wake_cycles + 8) @(posedge clk);
        #1.0;
        present_high = 1'b1;
      end
    end
  endtask

  // Change the pins at offsets from an edge, below two periods. A pin that changes before
  // the first edge is sampled there, and the second flop makes the third edge the acting one.
  task automatic select(input bit [1:0] pins, input real high_offset, input real low_offset,
                        input int group, input string label);
    bit [1:0] previous, sampled;
    bit first_range, final_range, old_high;
    int acting, last;

    start_settled(label);
    previous = {sel_high, sel_low};
    old_high = present_high;
    sampled[1] = (high_offset < Period) ? pins[1] : previous[1];
    sampled[0] = (low_offset < Period) ? pins[0] : previous[0];
    first_range = decode(sampled, old_high);
    final_range = decode(pins, first_range);
    if (first_range != old_high && final_range != first_range)
      $fatal(1, "logic: %s passes through a select of its own", label);
    acting = (first_range != old_high) ? 3 : (final_range != old_high) ? 4 : 0;
    last = (acting == 0) ? 8 : acting + SettleCycles + 2;

    @(posedge clk);
    fork
      begin
        #(high_offset);
        sel_high = pins[1];
      end
      begin
        #(low_offset);
        sel_low = pins[0];
      end
    join_none
    sample_edges(last);
    check_case(last, old_high, acting, 0, 1'b0, 0, 0, group, label);
  endtask

  // Select the other range and assert rst_n in the cycle after edge acting + cycle, where
  // the acting edge is the one that takes the change (cycle -2 is the first synchroniser edge).
  task automatic reset_during_change(input int cycle);
    bit to_high;
    string label;
    start_settled($sformatf("reset %0d cycles into a change", cycle));
    to_high = !present_high;
    label = $sformatf("reset %0d cycles from a change to %s", cycle, range_name(to_high));

    @(posedge clk);
    #7.0;
    {sel_high, sel_low} = to_high ? 2'b10 : 2'b01;
    repeat (3 + cycle) @(posedge clk);
    #(Period / 2.0);
    rst_n = 1'b0;
    #0.001;
    check(MidReset, tap_high === 1'b1 && tap_low === 1'b0 && settling === 1'b1,
          $sformatf("%s: reads %b%b settling %b", label, tap_high, tap_low, settling));

    // hold reset over two edges with the pins moved to high
    #5.0;
    {sel_high, sel_low} = 2'b10;
    sample_edges(2);
    check(MidReset, sample_high[1] === 1'b1 && sample_low[1] === 1'b0 && sample_settling[1] === 1'b1 &&
          sample_high[2] === 1'b1 && sample_low[2] === 1'b0 && sample_settling[2] === 1'b1,
          {label, ": high range or settling lost while reset is held"});
    release_reset(label);
  endtask

  // Change to low and back to high, the second acting edge delay cycles after the first.
  task automatic change_twice(input int delay);
    string label;
    label = $sformatf("to low and back %0d cycles later", delay);
    start_settled(label);
    if (!present_high) $fatal(1, "logic: %s must start in the high range", label);
    @(posedge clk);
    fork
      begin
        #7.0;
        {sel_high, sel_low} = 2'b01;
        #(Period * delay);
        {sel_high, sel_low} = 2'b10;
      end
    join_none
    sample_edges(3 + delay + SettleCycles + 2);
    check_case(3 + delay + SettleCycles + 2, 1'b1, 3, 3 + delay, 1'b0, 0, 0, Overlap, label);
  endtask

  // Reset, release, and select low in the cycle after edge delay of the release (0: the pins
  // hold low through the release). The synchronisers leave reset on the second edge, so a
  // change held through the release acts on the fifth.
  task automatic change_after_release(input int delay);
    string label;
    int acting;
    label = $sformatf("to low %0d cycles after a release", delay);
    start_settled(label);
    acting = (delay < 2) ? 5 : delay + 3;
    #(Period / 2.0);
    rst_n = 1'b0;
    if (delay == 0) {sel_high, sel_low} = 2'b01;
    repeat (2) @(posedge clk);
    #(Period / 2.0);
    rst_n = 1'b1;
    if (delay > 0)
      fork
        begin
          repeat (delay) @(posedge clk);
          #7.0;
          {sel_high, sel_low} = 2'b01;
        end
      join_none
    sample_edges(acting + SettleCycles + 2);
    check_case(acting + SettleCycles + 2, 1'b1, acting, 0, 1'b1, 0, 0, Overlap, label);
  endtask

  // Pull enable low fall_ns after an edge and raise it at rise_ns, and move the pins to the
  // other range at change_ns if change is set. Every time counts from that edge and lies more
  // than 1 ns from an edge. The first edge after the fall sees settling high, and the second
  // edge after the rise is the synchronised rise.
  task automatic enable_low(input real fall_ns, input real rise_ns, input bit change, input real change_ns,
                            input int group, input string label);
    bit old_high;
    int acting, off_edge, wake_edge, last;

    begin_case(label);
    start_settled(label);
    old_high = present_high;
    acting = change ? $rtoi($floor(change_ns / Period)) + 3 : 0;
    off_edge = $rtoi($floor(fall_ns / Period)) + 1;
    wake_edge = $rtoi($floor(rise_ns / Period)) + 2;
    last = acting + SettleCycles > wake_edge + wake_cycles ? acting + SettleCycles : wake_edge + wake_cycles;
    last += 2;

    @(posedge clk);
    fork
      begin
        #(fall_ns);
        enable = 1'b0;
        #0.001;
        check(Immediate, settling === 1'b1, {label, ": settling low 1 ps after enable fell"});
        #(rise_ns - fall_ns - 0.001);
        enable = 1'b1;
      end
      begin
        if (change) begin
          #(change_ns);
          {sel_high, sel_low} = old_high ? 2'b01 : 2'b10;
        end
      end
    join_none
    sample_edges(last);
    check_case(last, old_high, acting, 0, 1'b0, off_edge, wake_edge, group, label);
    end_case(label);
  endtask

  // Assert rst_n 10 ns after an edge and release it four cycles later, with enable low from
  // fall_ns to rise_ns after the same edge. The caller gives off_edge and wake_edge counted
  // from the release. The synchroniser holds through reset, so a rise under reset is taken
  // on the fourth edge after the release.
  task automatic enable_in_reset(input real fall_ns, input real rise_ns, input int off_edge,
                                 input int wake_edge, input string label);
    begin_case(label);
    start_settled(label);
    @(posedge clk);
    fork
      begin
        #(fall_ns);
        enable = 1'b0;
        #(rise_ns - fall_ns);
        enable = 1'b1;
      end
    join_none
    #(Period / 2.0);
    rst_n = 1'b0;
    {sel_high, sel_low} = 2'b10;
    repeat (4) @(posedge clk);
    #(Period / 2.0);
    rst_n = 1'b1;
    sample_edges(wake_edge + wake_cycles + 2);
    check_case(wake_edge + wake_cycles + 2, 1'b1, 0, 0, 1'b1, off_edge, wake_edge, EnableReset, label);
    end_case(label);
  endtask

  // A reset 40 cycles into a wake count ends it, and settling follows the reset alone.
  task automatic reset_during_wake(input string label);
    begin_case(label);
    start_settled(label);
    @(posedge clk);
    #7.0;
    enable = 1'b0;
    #5.0;
    enable = 1'b1;
    repeat (40) @(posedge clk);
    #(Period / 2.0);
    rst_n = 1'b0;
    {sel_high, sel_low} = 2'b10;
    repeat (2) @(posedge clk);
    #(Period / 2.0);
    rst_n = 1'b1;
    sample_edges(SettleCycles + 4);
    check_case(SettleCycles + 4, 1'b1, 0, 0, 1'b1, 0, 0, EnableReset, label);
    end_case(label);
  endtask

  // draw a select change across one period, the second pin up to a period later
  task automatic swept_offsets(input int index, output real high_offset, output real low_offset);
    real first, second;
    first = Period * (index + 0.02 + 0.96 * uniform()) / SweepCases;
    second = first + Period * uniform();
    first = $floor(first * 1000.0 + 0.5) / 1000.0;
    second = $floor(second * 1000.0 + 0.5) / 1000.0;
    if (second > Period - 0.001 && second < Period + 0.001) second = Period + 0.001;
    if (uniform() < 0.5) begin
      high_offset = first;
      low_offset  = second;
    end else begin
      high_offset = second;
      low_offset  = first;
    end
  endtask

  // give up long after the last case should have ended
  initial begin
    #400000.0;
    $display("logic: the bench ran past 400 us without finishing");
    $fatal(1);
  end

  initial begin
    real high_amplitude, low_amplitude, step_db, high_offset, low_offset;
    int events;

    // reset from time 0 with the tone running
    rst_n = 1'b0;
    sel_high = 1'b0;
    sel_low = 1'b0;
    enable = 1'b1;
    wake_cycles = dut.WakeCycles;
    tone_on = 1'b1;
    #0.001;
    $display("logic: reset from time 0");
    check(Reset, tap_high === 1'b1 && tap_low === 1'b0 && settling === 1'b1,
          $sformatf("reset reads %b%b settling %b", tap_high, tap_low, settling));
    repeat (4) @(posedge clk);
    release_reset("reset from time 0");

    // measure the IF in the high range, settled
    $display("logic: IF window in the high range");
    events = tap_events;
    measure_if(high_amplitude);
    check(IfStep, settling === 1'b0 && tap_events == events, "high window not settled");

    $display("logic: decoding the select pins");
    select(2'b10, 7.0, 7.0, Decode, "10 from high");
    select(2'b11, 7.0, 7.0, Decode, "11 from high");
    select(2'b01, 7.0, 7.0, Decode, "01 from high");

    // measure the IF in the low range, settled
    $display("logic: IF window in the low range");
    events = tap_events;
    measure_if(low_amplitude);
    check(IfStep, settling === 1'b0 && tap_events == events, "low window not settled");
    tone_on = 1'b0;
    step_db = 20.0 * $log10(high_amplitude / low_amplitude);
    $display("logic: conversion gain %0.2f dB high, %0.2f dB low, step %0.3f dB",
             20.0 * $log10(high_amplitude / RfAmplitude), 20.0 * $log10(low_amplitude / RfAmplitude),
             step_db);
    check(IfStep, step_db > StepTargetDb - StepToleranceDb && step_db < StepTargetDb + StepToleranceDb,
          $sformatf("IF step %0.3f dB", step_db));

    select(2'b11, 7.0, 7.0, Decode, "11 from low");
    select(2'b00, 7.0, 7.0, Decode, "00 from low");
    select(2'b10, 7.0, 7.0, Decode, "10 from low");
    select(2'b00, 7.0, 7.0, Decode, "00 from high");
    select(2'b01, 7.0, 7.0, Decode, "01 from high, one pin");
    select(2'b00, 7.0, 7.0, Decode, "00 from low, one pin");
    select(2'b01, 7.0, 7.0, Decode, "01 from low");
    select(2'b10, 7.0, 7.0, Decode, "10 from low, both pins");
    select(2'b10, 7.0, 7.0, Decode, "10 from high");

    // sweep the pins across one period of clk, both directions
    $display("logic: %0d select changes swept across one period, seed %0d", 2 * SweepCases, Seed);
    for (int index = 0; index < SweepCases; index++) begin
      swept_offsets(index, high_offset, low_offset);
      select(2'b01, high_offset, low_offset, Sweep,
             $sformatf("to low at %0.3f and %0.3f ns", high_offset, low_offset));
      swept_offsets(index, high_offset, low_offset);
      select(2'b10, high_offset, low_offset, Sweep,
             $sformatf("to high at %0.3f and %0.3f ns", high_offset, low_offset));
    end

    // land the pins 1 ps either side of an edge
    $display("logic: select changes 1 ps from an edge");
    select(2'b01, Period - 0.001, Period - 0.001, Sweep, "to low 1 ps before an edge");
    select(2'b10, 0.001, 0.001, Sweep, "to high 1 ps after an edge");
    select(2'b01, Period - 0.001, Period + 0.001, Sweep, "to low across an edge");
    select(2'b10, Period + 0.001, Period - 0.001, Sweep, "to high across an edge");

    // change again before settling falls, around its last edge too
    $display("logic: changes while settling is high");
    change_twice(1);
    change_twice(2);
    change_twice(8);
    change_twice(30);
    change_twice(31);
    change_twice(32);
    change_twice(33);
    change_after_release(0);
    select(2'b10, 7.0, 7.0, Decode, "10 from low");
    change_after_release(2);
    select(2'b10, 7.0, 7.0, Decode, "10 from low");
    change_after_release(30);
    select(2'b10, 7.0, 7.0, Decode, "10 from low");
    change_after_release(31);
    select(2'b10, 7.0, 7.0, Decode, "10 from low");
    change_after_release(32);
    select(2'b10, 7.0, 7.0, Decode, "10 from low");

    // reset at every cycle of a change, both directions
    for (int cycle = -2; cycle < SettleCycles; cycle++) begin
      if ((cycle + 2) % 8 == 0) $display("logic: reset during changes to low, from cycle %0d", cycle);
      reset_during_change(cycle);
    end
    for (int cycle = -2; cycle < SettleCycles; cycle++) begin
      if ((cycle + 2) % 8 == 0) $display("logic: reset during changes to high, from cycle %0d", cycle);
      select(2'b01, 7.0, 7.0, Decode, "01 from high");
      reset_during_change(cycle);
    end

    // wake count inside its bounds
    $display("logic: wake count of %0d cycles", wake_cycles);
    check(Wake, wake_cycles >= 140 && wake_cycles <= 250,
          $sformatf("wake count of %0d cycles outside 140 to 250", wake_cycles));

    // enable pulses shorter than a cycle at a spread of phases, and a longer low
    $display("logic: enable pulses and lows");
    enable_low(2.5, 2.9, 1'b0, 0.0, EnablePulse, "enable pulse of 0.4 ns at 2.5 ns");
    enable_low(7.0, 12.0, 1'b0, 0.0, EnablePulse, "enable pulse of 5 ns at 7 ns");
    select(2'b01, 7.0, 7.0, Decode, "01 from high");
    enable_low(11.3, 18.8, 1'b0, 0.0, EnablePulse, "enable pulse of 7.5 ns at 11.3 ns, low range");
    enable_low(17.0, 18.5, 1'b0, 0.0, EnablePulse, "enable pulse of 1.5 ns at 17 ns, low range");
    enable_low(7.0, 207.0, 1'b0, 0.0, EnablePulse, "enable low for 10 cycles, low range");

    // enable falling at each step of a change, whose acting edge is the third
    $display("logic: enable low during range changes");
    enable_low(5.0, 10.0, 1'b1, 27.0, EnableChange, "enable pulse before the pins move");
    enable_low(47.0, 52.0, 1'b1, 7.0, EnableChange, "enable pulse before the acting edge");
    enable_low(67.0, 72.0, 1'b1, 7.0, EnableChange, "enable pulse while both taps are on");
    enable_low(87.0, 92.0, 1'b1, 7.0, EnableChange, "enable pulse as the old tap turns off");
    enable_low(27.0, 127.0, 1'b1, 7.0, EnableChange, "enable low across a change");
    enable_low(407.0, 412.0, 1'b1, 7.0, EnableChange, "enable pulse 20 cycles into a change");

    // changes inside a wake count, the later one ending last
    $display("logic: range changes during a wake count");
    enable_low(7.0, 12.0, 1'b1, 207.0, EnableChange, "change 10 cycles into a wake count");
    enable_low(7.0, 12.0, 1'b1, 3007.0, EnableChange, "change outlasting a wake count");

    // enable low while reset is held
    $display("logic: enable low during reset");
    enable_in_reset(25.0, 55.0, 1, 4, "enable pulse inside reset");
    enable_in_reset(5.0, 150.0, 1, 5, "enable low from before reset to after its release");
    enable_in_reset(45.0, 85.0, 1, 4, "enable rising 5 ns before the release");
    reset_during_wake("reset during a wake count");

    // report
    for (int group = 0; group < Groups; group++)
      $display("logic: %-38s %5d checks, %0d failed", group_name[group], checks[group], failures[group]);
    $display("logic: %0d checks made, %0d failed", total(1'b0), total(1'b1));
    $display("failures = %0d", total(1'b1));
    $display("logic: bench done");
    $finish;
  end

endmodule
