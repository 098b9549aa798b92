`timescale 1ns/1ps

`ifdef GATE_LEVEL
`include "cedtick_seq.v"
`else
`include "cedtick_seq.sv"
`endif

module seq_tb;

  localparam realtime EDGE = 1.0;
  localparam realtime WAKE_LIMIT = 200000.0;

  logic rst_n;
  logic en;
  logic [6:0] trim;
  wire  osc;
  wire  pd;
  wire  ready;
  wire  clk_out;

  // period and first rise in ns, from the model once it has read its parameters
  realtime period;
  realtime first_rise;

  // trimmed code of the typical corner, +cedtick_trim=N for another parameter file
  int trim_code = 58;

  cedtick_seq dut (
    .rst_n  (rst_n),
    .en     (en),
    .osc    (osc),
    .pd     (pd),
    .ready  (ready),
    .clk_out(clk_out)
  );

  cedtick_osc core (
    .pd  (pd),
    .trim(trim),
    .osc (osc)
  );

  int passed = 0;
  int failed = 0;
  int unknown_outputs = 0;
  bit watch_unknown = 1'b0;

  task automatic check(input bit condition, input string message);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // edge records
  realtime osc_rise_time = 0;
  realtime osc_fall_time = 0;
  realtime ready_rise_time = 0;
  realtime pd_rise_time = 0;
  realtime pd_fall_time = 0;
  realtime clk_rise_time = 0;
  realtime clk_fall_time = 0;
  bit clk_was_high = 1'b0;
  bit clk_was_low = 1'b0;
  int osc_rises = 0;
  int clk_rises = 0;
  int pd_rises = 0;

  always @(posedge osc) begin
    osc_rise_time = $realtime;
    osc_rises++;
  end

  always @(negedge osc) osc_fall_time = $realtime;
  always @(posedge ready) ready_rise_time = $realtime;
  always @(negedge pd) pd_fall_time = $realtime;

  always @(posedge pd) begin
    pd_rise_time = $realtime;
    pd_rises++;
    #0.5;
    check(clk_out === 1'b0, "pd rose while clk_out was high");
  end

  // runt pulses and runt gaps on clk_out
  always @(posedge clk_out) begin
    if (clk_was_low)
      check($realtime - clk_fall_time >= 0.4 * period,
            $sformatf("clk_out low for %0.3f us between pulses", ($realtime - clk_fall_time) / 1000.0));
    clk_rise_time = $realtime;
    clk_was_high = 1'b1;
    clk_rises++;
    check(pd === 1'b0, "clk_out rose in power-down");
  end

  always @(negedge clk_out) begin
    clk_fall_time = $realtime;
    if (clk_was_high)
      check($realtime - clk_rise_time >= 0.4 * period,
            $sformatf("clk_out pulse of %0.3f us", ($realtime - clk_rise_time) / 1000.0));
    clk_was_low = 1'b1;
  end

  // a gap that spans a power-down is not a runt
  always @(posedge pd) clk_was_low = 1'b0;

  always @(pd or ready or clk_out) begin
    if (watch_unknown && (^{pd, ready, clk_out} === 1'bx)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0.3f us: pd=%b ready=%b clk_out=%b",
               $realtime / 1000.0, pd, ready, clk_out);
    end
  end

  task automatic clear_counts;
    osc_rises = 0;
    clk_rises = 0;
    pd_rises = 0;
  endtask

  task automatic wait_ready_rise(input realtime limit, output bit seen);
    seen = 1'b0;
    fork
      begin
        @(posedge ready);
        seen = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  task automatic wait_clk_rise(input realtime limit, output bit seen);
    seen = 1'b0;
    fork
      begin
        @(posedge clk_out);
        seen = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  task automatic wait_pd_rise(input realtime limit, output bit seen);
    seen = 1'b0;
    fork
      begin
        @(posedge pd);
        seen = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  // ready at the 4th osc rise counted from the last clear_counts, clk_out from the 5th.
  // due is the expected time of ready, or a negative value where the test sets none.
  task automatic check_wake(input string label, input realtime due);
    bit seen;

    wait_ready_rise(WAKE_LIMIT, seen);
    check(seen, {label, ": ready never rose"});
    if (!seen)
      return;
    check(osc_rises == 4, $sformatf("%s: ready after %0d osc rises", label, osc_rises));
    check(ready_rise_time - osc_rise_time < EDGE, {label, ": ready not on an osc rise"});
    check(clk_rises == 0, {label, ": clk_out ran before ready"});
    if (due >= 0.0)
      check(ready_rise_time - due < EDGE && due - ready_rise_time < EDGE,
            $sformatf("%s: ready at %0.3f us, due at %0.3f us", label, ready_rise_time / 1000.0, due / 1000.0));

    wait_clk_rise(2 * period, seen);
    check(seen, {label, ": no clk_out after ready"});
    check(osc_rises == 5, $sformatf("%s: first clk_out at osc rise %0d", label, osc_rises));
    check(clk_rise_time - osc_rise_time < EDGE, {label, ": clk_out not on an osc rise"});

    repeat (3) @(posedge osc);
    #(EDGE);
    check(clk_rises == osc_rises - 4,
          $sformatf("%s: %0d clk_out rises for %0d osc rises", label, clk_rises, osc_rises));
    check(pd === 1'b0 && ready === 1'b1, {label, ": not in run"});
  endtask

  task automatic check_parked(input string label, input realtime span);
    int rises_before;

    rises_before = osc_rises + clk_rises;
    #(span);
    check(pd === 1'b1 && ready === 1'b0 && clk_out === 1'b0, {label, ": not off"});
    check(osc_rises + clk_rises == rises_before, {label, ": edges in power-down"});
  endtask

  // enters stop from run: en falls in a low osc phase and the next rise takes ready away
  task automatic enter_stop(input string label);
    @(negedge osc);
    #(period / 4);
    en = 1'b0;
    @(posedge osc);
    #(EDGE);
    check(ready === 1'b0 && pd === 1'b0, {label, ": stop not entered"});
  endtask

  realtime wake_start;
  realtime stop_end;
  bit seen;

  initial begin
    // reset
    rst_n = 1'b0;
    en = 1'b0;
    void'($value$plusargs("cedtick_trim=%d", trim_code));
    trim = 7'(trim_code);
    #100;
    period = core.period(trim) * 1e9;
    first_rise = core.wake * 1e9 + core.half_period(trim) * 1e9;
    $display("trim %0d: period %0.3f us, first rise %0.3f us after pd falls",
             trim_code, period / 1000.0, first_rise / 1000.0);
    check(period > 1000.0 && first_rise > period / 2, "model period or wake out of range");
    watch_unknown = 1'b1;
    check((^{pd, ready, clk_out}) !== 1'bx, "output unknown in reset");
    check(pd === 1'b1 && ready === 1'b0 && clk_out === 1'b0, "reset does not power down");
    rst_n = 1'b1;
    check_parked("reset released with en low", 50000.0);

    // plain wake
    clear_counts();
    en = 1'b1;
    wake_start = $realtime;
    #(EDGE);
    check(pd === 1'b0, "plain wake: pd did not fall with en");
    check_wake("plain wake", wake_start + first_rise + 3 * period);

    // disable in the middle of a clk_out pulse
    @(posedge clk_out);
    #(period / 4);
    en = 1'b0;
    clear_counts();
    @(negedge osc);
    #(EDGE);
    check(pd === 1'b0 && ready === 1'b1, "disable: left run before an osc rise");
    @(posedge osc);
    #(EDGE);
    check(ready === 1'b0, "disable: ready still high after the osc rise");
    check(pd === 1'b0, "disable: pd rose while clk_out was high");
    wait_pd_rise(period, seen);
    check(seen, "disable: pd never rose");
    check(clk_rises == 1, $sformatf("disable: %0d clk_out pulses after en fell", clk_rises));
    check(pd_rises == 1, $sformatf("disable: pd rose %0d times", pd_rises));
    check(pd_rise_time >= clk_fall_time && pd_rise_time - osc_fall_time < EDGE,
          "disable: pd not at the osc fall that ends the last pulse");
    check_parked("disable", 3 * period);

    // reset released with en high
    rst_n = 1'b0;
    #1000;
    en = 1'b1;
    check_parked("reset held with en high", 50000.0);
    clear_counts();
    rst_n = 1'b1;
    wake_start = $realtime;
    #(EDGE);
    check(pd === 1'b0, "reset released with en high: pd did not fall");
    check_wake("reset released with en high", wake_start + first_rise + 3 * period);

    // en raised during stop, before osc falls
    enter_stop("en raised during stop");
    clear_counts();
    #(period / 4);
    en = 1'b1;
    @(negedge osc);
    stop_end = $realtime;
    #(EDGE);
    check(pd === 1'b0 && pd_rises == 0, "en raised during stop: pd rose");
    clear_counts();
    check_wake("en raised during stop", stop_end + period / 2 + 3 * period);

    // short low on en inside stop
    enter_stop("short low inside stop");
    clear_counts();
    #(period / 8);
    en = 1'b1;
    #(period / 8);
    en = 1'b0;
    #100;
    en = 1'b1;
    @(negedge osc);
    stop_end = $realtime;
    #(EDGE);
    check(pd === 1'b0 && pd_rises == 0, "short low inside stop: pd rose");
    clear_counts();
    check_wake("short low inside stop", stop_end + period / 2 + 3 * period);

    // short low on en across the osc fall that ends stop.
    // pd rises at the fall and drops with en, which the core takes as a whole power-down.
    enter_stop("short low across the end of stop");
    #(period / 4);
    en = 1'b1;
    #(period / 4 - EDGE - 50);
    en = 1'b0;
    clear_counts();
    @(negedge osc);
    #(EDGE);
    check(pd === 1'b1 && osc === 1'b0, "short low across the end of stop: pd did not rise at the osc fall");
    #(50 - EDGE);
    en = 1'b1;
    #(EDGE);
    check(pd === 1'b0 && pd_rises == 1, "short low across the end of stop: pd did not fall with en");
    clear_counts();
    check_wake("short low across the end of stop", pd_fall_time + first_rise + 3 * period);

    // en pulse shorter than the first ramp
    en = 1'b0;
    wait_pd_rise(2 * period, seen);
    check(seen, "short en pulse: no power-down before the test");
    #(5 * period);
    clear_counts();
    en = 1'b1;
    #(first_rise * 2 / 3);
    en = 1'b0;
    #(EDGE);
    check(pd === 1'b1, "short en pulse: pd did not rise with en");
    check_parked("short en pulse", 2 * period);
    check(osc_rises == 0 && clk_rises == 0, "short en pulse: osc or clk_out toggled");

    // en pulse ending in the first osc high phase
    clear_counts();
    en = 1'b1;
    @(posedge osc);
    #(period / 6);
    en = 1'b0;
    #(2 * EDGE);
    check(pd === 1'b1 && osc === 1'b0, "en pulse past the first rise: not parked");
    check_parked("en pulse past the first rise", 2 * period);

    // en falling during count
    clear_counts();
    en = 1'b1;
    repeat (2) @(posedge osc);
    #(period / 4);
    en = 1'b0;
    #(EDGE);
    check(pd === 1'b1, "en falling during count: pd did not rise at once");
    check(ready === 1'b0 && clk_rises == 0, "en falling during count: clock released");
    check_parked("en falling during count", 2 * period);

    // the rise counter must start from zero again
    clear_counts();
    en = 1'b1;
    wake_start = $realtime;
    check_wake("wake after an aborted count", wake_start + first_rise + 3 * period);

    // reset during a high clk_out phase
    @(posedge clk_out);
    #(period / 8);
    rst_n = 1'b0;
    #(EDGE);
    check(ready === 1'b0, "reset in a clk_out pulse: ready not cleared at once");
    check(pd === 1'b0 && clk_out === 1'b1, "reset in a clk_out pulse: pulse cut short");
    wait_pd_rise(period, seen);
    check(seen, "reset in a clk_out pulse: pd never rose");
    check(pd_rise_time >= clk_fall_time && pd_rise_time - clk_fall_time < EDGE,
          "reset in a clk_out pulse: pd not at the end of the pulse");
    check(clk_fall_time - clk_rise_time >= period / 2 - EDGE,
          "reset in a clk_out pulse: pulse shorter than half a period");
    check_parked("reset in a clk_out pulse", 2 * period);

    // reset during a low clk_out phase powers down at once
    clear_counts();
    rst_n = 1'b1;
    wake_start = $realtime;
    check_wake("wake after reset", wake_start + first_rise + 3 * period);
    @(negedge clk_out);
    #(period / 8);
    clear_counts();
    rst_n = 1'b0;
    #(EDGE);
    check(pd === 1'b1 && ready === 1'b0, "reset in a low phase: no power-down at once");
    check_parked("reset in a low phase", 2 * period);
    check(clk_rises == 0, "reset in a low phase: clk_out pulsed after reset");

    // disable between ready and the first clk_out
    clear_counts();
    rst_n = 1'b1;
    wait_ready_rise(WAKE_LIMIT, seen);
    check(seen, "disable before the first clk_out: ready never rose");
    #(period / 4);
    en = 1'b0;
    clear_counts();
    @(negedge osc);
    #(EDGE);
    check(pd === 1'b0, "disable before the first clk_out: pd rose with the gate open");
    wait_pd_rise(2 * period, seen);
    check(seen, "disable before the first clk_out: pd never rose");
    check(clk_rises == 1,
          $sformatf("disable before the first clk_out: %0d clk_out pulses", clk_rises));
    check(pd_rises == 1, $sformatf("disable before the first clk_out: pd rose %0d times", pd_rises));
    check(pd_rise_time >= clk_fall_time && pd_rise_time - osc_fall_time < EDGE,
          "disable before the first clk_out: pd not at the end of the pulse");
    check_parked("disable before the first clk_out", 2 * period);

    // 100 ns low on en during count
    clear_counts();
    en = 1'b1;
    repeat (2) @(posedge osc);
    #(period / 4);
    en = 1'b0;
    #(EDGE);
    check(pd === 1'b1, "100 ns low during count: pd did not rise");
    #(100 - EDGE);
    en = 1'b1;
    clear_counts();
    wake_start = $realtime;
    #(EDGE);
    check(pd === 1'b0, "100 ns low during count: pd did not fall with en");
    check_wake("100 ns low during count", wake_start + first_rise + 3 * period);

    // 100 ns low on en across an osc rise in run
    @(negedge osc);
    #(period / 2 - 50);
    en = 1'b0;
    @(posedge osc);
    #(EDGE);
    check(ready === 1'b0 && pd === 1'b0, "100 ns low in run: stop not entered");
    clear_counts();
    #(50 - EDGE);
    en = 1'b1;
    check_wake("100 ns low in run", osc_rise_time + 4 * period);
    check(pd_rises == 0, "100 ns low in run: pd rose");

    #1000;
    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
