`timescale 1ns / 1ps

module ratchop_ctrl_tb;

  localparam realtime HALF = 5000.0;  // CLK at 100 kHz
  localparam realtime SETTLE = 0.001;  // outputs are read 1 ps after a change
  localparam realtime WATCHDOG = 20e6;

  logic clk, en, rdy;
  logic ck, pd, rst;
  logic clock_on = 1'b0;
  logic watching = 1'b0;
  int checks = 0;
  int failures = 0;

  ratchop_ctrl dut (.clk, .en, .rdy, .ck, .pd, .rst);

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s (clk %b en %b rdy %b, ck %b pd %b rst %b)",
               $realtime, what, clk, en, rdy, ck, pd, rst);
    end
  endtask

  // CLOCK
  // Edges fall on a fixed grid of half periods, rising at odd multiples of
  // 5 us. Clearing clock_on stops CLK at its present level.
  always #HALF if (clock_on) clk = ~clk;

  // EDGE RECORD
  realtime clk_rise = -1, clk_fall = -1, ck_rise = -1, rst_fall = -1, go_fall = -1;
  int clk_falls = 0, clk_rises = 0, ck_rises = 0, rst_falls = 0, rst_rises = 0;
  int whole_pulses = 0, cut_pulses = 0;

  // The steps from X at power-up are not edges, so nothing is recorded
  // before watching is set.
  always @(posedge clk) if (watching) begin clk_rise = $realtime; clk_rises++; end
  always @(negedge clk) if (watching) begin clk_fall = $realtime; clk_falls++; end
  always @(negedge rst) if (watching) begin rst_fall = $realtime; rst_falls++; end
  always @(posedge rst) if (watching) rst_rises++;
  always @(negedge (en & rdy)) if (watching) go_fall = $realtime;

  // STEADY RULES
  // Checked 1 ps after every change of an input or output.
  always @(clk, en, rdy, ck, pd, rst)
    if (watching) begin
      #SETTLE;
      check((^{ck, pd, rst}) !== 1'bx, "an output is unknown");
      check(pd === ~en, "pd is not the inverse of EN");
      check(!(ck === 1'b1 && clk !== 1'b1), "ck high while CLK is low");
      check(!(ck === 1'b1 && rst !== 1'b0), "ck high while rst is high");
      if (!(en === 1'b1 && rdy === 1'b1))
        check(rst === 1'b1 && ck === 1'b0, "EN or rdy low without rst high and ck low");
    end

  // GATE ENABLE
  // The clock-gate latch may only change its output while CLK is low, or ck
  // gets a runt or a cut pulse in silicon even where the RTL shows none. The
  // asynchronous clear while EN or rdy is low is the one exception.
  int gate_changes = 0;

  always @(dut.gate_open) if (watching) begin
    gate_changes++;
    check(!(clk === 1'b1 && en === 1'b1 && rdy === 1'b1), "gate enable changed while CLK is high");
  end

  // CK PULSES
  // A pulse must start on a CLK rising edge and end on the falling edge of
  // the same CLK pulse. The only other ending allowed is the asynchronous
  // reset when EN or rdy falls while CLK is high, because ck must fall at
  // once even if CLK then stays high. CLK never stops high here while EN and
  // rdy are both high, so every whole pulse is 5 us wide.
  realtime ck_fall;

  always @(posedge ck) if (watching) begin
    ck_rise = $realtime;
    ck_rises++;
    #SETTLE;
    check(clk_rise == ck_rise, "ck rose without a CLK rising edge");
  end

  always @(negedge ck) if (watching) begin
    ck_fall = $realtime;
    #SETTLE;
    if (clk_fall == ck_fall) begin
      whole_pulses++;
      check(ck_rise == clk_rise, "ck pulse did not start with its CLK pulse");
      check(ck_fall - ck_rise == HALF, $sformatf("ck pulse of %0.3f ns, not the CLK high width",
                                                 ck_fall - ck_rise));
    end else begin
      cut_pulses++;
      check(go_fall == ck_fall && clk === 1'b1, "runt ck pulse, neither whole nor cut by the reset");
    end
  end

  // STEPS
  task automatic at_phase(input logic level, input realtime offset);
    if (level) @(posedge clk);
    else @(negedge clk);
    #offset;
  endtask

  task automatic expect_held(input int periods, input string what);
    int rises = ck_rises, falls = rst_falls;
    repeat (periods) @(negedge clk);
    #SETTLE;
    check(rst === 1'b1 && ck === 1'b0, {what, ": not held in reset"});
    check(ck_rises == rises && rst_falls == falls, {what, ": ck or rst moved in reset"});
  endtask

  // EN and rdy are high from now on. rst must fall, and ck first rise, on the
  // first rising CLK edge after the first falling edge from now.
  task automatic expect_release(input string what);
    int rises = ck_rises, falls = rst_falls;
    realtime edge_time;
    @(negedge clk);
    @(posedge clk) edge_time = $realtime;
    #SETTLE;
    check(rst === 1'b0 && ck === 1'b1, {what, ": not released"});
    check(rst_falls == falls + 1 && rst_fall == edge_time, {what, ": rst fell off the release edge"});
    check(ck_rises == rises + 1 && ck_rise == edge_time, {what, ": ck started off the release edge"});
  endtask

  task automatic expect_running(input int periods, input string what);
    int rises = ck_rises, wholes = whole_pulses, resets = rst_rises;
    repeat (periods) @(posedge clk);
    #SETTLE;
    check(rst === 1'b0 && ck === 1'b1, {what, ": not running"});
    check(ck_rises == rises + periods && whole_pulses == wholes + periods,
          {what, ": ck did not pass every CLK pulse"});
    check(rst_rises == resets, {what, ": rst rose while running"});
  endtask

  task automatic expect_reset_now(input string what);
    #SETTLE;
    check(rst === 1'b1 && ck === 1'b0, {what, ": no asynchronous reset"});
  endtask

  // EN falls in CLK low, so that no ck pulse is cut, and rdy stays high.
  task automatic switch_off(input string what);
    at_phase(1'b0, 2000);
    en = 1'b0;
    rdy = 1'b1;
    expect_reset_now({what, ", off again"});
    #1000;
  endtask

  task automatic run_clean(input string what);
    expect_release(what);
    expect_running(3, what);
  endtask

  // SHORT PULSES
  // A pulse of EN (rdy high) or of rdy (EN high) shorter than one period.
  // rst may only fall when a falling and then a rising CLK edge both lie
  // inside the pulse. At its end the logic must be fully reset, so that a
  // restart 200 ns later takes the whole sequence again.
  task automatic short_pulse(input bit on_rdy, input logic level, input realtime offset,
                             input realtime length);
    string what;
    int falls_before, rises_before, releases;
    bit released;
    what = $sformatf("%s pulse of %0.0f ns from %0.0f ns into CLK %s", on_rdy ? "rdy" : "EN",
                     length, offset, level ? "high" : "low");
    if (on_rdy) begin en = 1'b1; rdy = 1'b0; end
    else begin en = 1'b0; rdy = 1'b1; end
    expect_held(1, {what, ", before"});

    at_phase(level, offset);
    falls_before = clk_falls;
    rises_before = clk_rises;
    releases = rst_falls;
    if (on_rdy) rdy = 1'b1;
    else en = 1'b1;
    #length;
    released = clk_falls > falls_before && clk_rises > rises_before && clk_rise > clk_fall;
    if (on_rdy) rdy = 1'b0;
    else en = 1'b0;
    expect_reset_now({what, ", at its end"});
    check(rst_falls == releases + released, {what, ": rst release count"});
    check(length < 2 * HALF && clk_falls - falls_before <= 1 && clk_rises - rises_before <= 1,
          {what, ": not shorter than one period"});

    #200;
    check(rst === 1'b1 && ck === 1'b0, {what, ": not held after its end"});
    if (on_rdy) rdy = 1'b1;
    else en = 1'b1;
    run_clean({what, ", restart"});
    switch_off(what);
  endtask

  // A dip of EN or rdy while running, shorter than one period.
  task automatic short_dip(input bit on_rdy, input logic level, input realtime offset,
                           input realtime length);
    string what;
    int rises;
    what = $sformatf("%s dip of %0.0f ns from %0.0f ns into CLK %s", on_rdy ? "rdy" : "EN",
                     length, offset, level ? "high" : "low");
    at_phase(1'b1, 1000);
    en = 1'b1;
    rdy = 1'b1;
    run_clean({what, ", start"});

    at_phase(level, offset);
    if (on_rdy) rdy = 1'b0;
    else en = 1'b0;
    expect_reset_now(what);
    rises = ck_rises;
    #(length - SETTLE);
    check(rst === 1'b1 && ck === 1'b0 && ck_rises == rises, {what, ": ck or rst moved in the dip"});
    if (on_rdy) rdy = 1'b1;
    else en = 1'b1;
    run_clean({what, ", restart"});
    switch_off(what);
  endtask

  // STOPPED CLOCK
  // CLK stops while running, EN falls, then EN rises again with CLK still
  // stopped. When CLK restarts, the release must take a whole new sequence.
  task automatic stopped_clock(input logic level);
    string what;
    what = $sformatf("CLK stopped %s", level ? "high" : "low");
    at_phase(1'b1, 1000);
    en = 1'b1;
    rdy = 1'b1;
    run_clean({what, ", start"});

    at_phase(level, 1000);
    clock_on = 1'b0;
    #2000;
    check(clk === level && ck === level && rst === 1'b0, {what, ": running state lost"});
    en = 1'b0;
    expect_reset_now({what, ", EN low"});
    #5000;
    check(rst === 1'b1 && ck === 1'b0, {what, ": not held with EN low"});
    en = 1'b1;
    #SETTLE;
    check(pd === 1'b0 && rst === 1'b1 && ck === 1'b0, {what, ", new EN: not held"});
    #20000;
    check(rst === 1'b1 && ck === 1'b0, {what, ", new EN: not held with CLK stopped"});

    clock_on = 1'b1;
    run_clean({what, ", CLK restarted"});
    switch_off(what);
  endtask

  // SEQUENCE
  initial begin
    #WATCHDOG;
    $display("FAIL at %0.3f ns: the bench did not end", $realtime);
    $finish;
  end

  initial begin
    // Power-up with EN already high, CLK not yet running.
    #1;
    clk = 1'b0;
    en = 1'b1;
    rdy = 1'b0;
    #0.5 watching = 1'b1;
    #0.5;
    check(pd === 1'b0 && rst === 1'b1 && ck === 1'b0, "power-up with EN high: not in reset");
    #50000 rdy = 1'b1;
    #60000;
    check(rst === 1'b1 && ck === 1'b0, "power-up: released without CLK");
    clock_on = 1'b1;
    run_clean("power-up with EN high");

    // Off: EN low, then rdy low as the bias stops.
    at_phase(1'b0, 2000);
    en = 1'b0;
    expect_reset_now("EN falls in CLK low");
    #1000 rdy = 1'b0;
    check(pd === 1'b1, "off: pd low");
    expect_held(3, "off");
    check(pd === 1'b1, "off: pd low after three periods");

    // Bias start: EN high, rdy still low.
    at_phase(1'b1, 2000);
    en = 1'b1;
    #SETTLE;
    check(pd === 1'b0, "EN rises: pd not low at once");
    expect_held(3, "bias starting");

    // Amplifying: rdy rises in CLK high, then again in CLK low.
    at_phase(1'b1, 3000);
    rdy = 1'b1;
    run_clean("rdy rises in CLK high");
    at_phase(1'b0, 1000);
    rdy = 1'b0;
    expect_reset_now("rdy falls in CLK low");
    expect_held(3, "rdy fallen in CLK low");
    at_phase(1'b0, 3000);
    rdy = 1'b1;
    run_clean("rdy rises in CLK low");

    // rdy falling while running, in either phase.
    at_phase(1'b1, 2000);
    rdy = 1'b0;
    expect_reset_now("rdy falls in CLK high");
    expect_held(3, "rdy fallen in CLK high");
    rdy = 1'b1;
    run_clean("rdy back after falling in CLK high");

    // EN falling while running in CLK high.
    at_phase(1'b1, 4000);
    en = 1'b0;
    expect_reset_now("EN falls in CLK high");
    expect_held(3, "EN fallen in CLK high");
    en = 1'b1;
    run_clean("EN back after falling in CLK high");
    switch_off("running");

    // Pulses shorter than one period.
    for (int on_rdy = 0; on_rdy < 2; on_rdy++)
      for (int level = 0; level < 2; level++) begin
        short_pulse(on_rdy, level, 1000, 2000);
        short_pulse(on_rdy, level, 2000, 6000);
        short_pulse(on_rdy, level, 1000, 9500);
        short_pulse(on_rdy, level, 4500, 9999);
        short_dip(on_rdy, level, 1000, 2000);
        short_dip(on_rdy, level, 2000, 6000);
        short_dip(on_rdy, level, 1000, 9500);
      end

    // Clock stopped during disable.
    stopped_clock(1'b1);
    stopped_clock(1'b0);

    // Coverage of the pulse checks. The steps above end 13 ck pulses by EN or
    // rdy falling while CLK is high.
    check(whole_pulses > 100, "too few whole ck pulses");
    check(cut_pulses == 13, "not every planned cut of a ck pulse was seen");
    check(gate_changes > 100, "too few changes of the gate enable");

    $display("whole ck pulses %0d, cut by the reset %0d, gate enable changes %0d", whole_pulses, cut_pulses,
             gate_changes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
