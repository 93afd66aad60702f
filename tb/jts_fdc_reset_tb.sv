// jts_fdc_reset_tb: the converter's reset test (rtl/jts_fdc.sv) around the oscillator's real-number
// model, in Icarus (the design review's R6; the specification, figure reset_unknown_outputs).
//
//   iverilog -g2012 -I rtl -I model -I tb -o build/fdc/jts_fdc_reset_tb.vvp tb/jts_fdc_reset_tb.sv \
//     rtl/jts_fdc.sv model/jts_osc_model.sv
//   vvp -n build/fdc/jts_fdc_reset_tb.vvp
//
// It counts the output bits (HOLD, BUSY, DONE, ERR, N_OSC, N_REF: 36 bits) that are X or Z: at
// sample points 1 ns after RST_N falls, after EN falls, after each release (RST_N or EN rising,
// a stopped clock starting again) and 1 ns after each of the 40 reference edges that follow a
// release, and 1 ps after every change of an output from the first fall of RST_N on. The converter starts
// from power-up (every flop unknown, RST_N and EN high), then meets, each in the middle of a
// conversion's measured window: RST_N low, EN low, both, a trim word change, a missing reference
// and a stopped oscillator (stuck low and stuck high), and RST_N and EN low with no clock running.
// After each disturbance the next conversion is checked in full (task check_result of
// tb/jts_fdc_bench.svh). Prints `unknown_outputs = N` (X or Z output bits summed over sample
// points and changes), `samples = N`, then its own `checks = N` and `failures = N` last.
`timescale 1ns / 1ps

module jts_fdc_reset_tb;

  `include "jts_fdc_bench.svh"

  // ---------------------------------------------------------------------------------------
  // Unknown output bits
  // ---------------------------------------------------------------------------------------
  int unknown = 0, samples = 0;
  bit watching = 1'b0;                // from the first fall of RST_N on

  function automatic int xz_bits();
    logic [35:0] v;
    int c;
    v = {hold, busy, done, err, n_osc, n_ref};
    c = 0;
    for (int i = 0; i < 36; i++) if (v[i] === 1'bx || v[i] === 1'bz) c++;
    return c;
  endfunction

  function automatic void note_unknown(input string where);
    int c;
    c = xz_bits();
    if (c > 0) begin
      unknown += c;
      $display("UNKNOWN %s at %.3f ms: %0d output bits X or Z (HOLD %b BUSY %b DONE %b ERR %b N_OSC %h N_REF %h)",
               where, $realtime * 1.0e-6, c, hold, busy, done, err, n_osc, n_ref);
    end
  endfunction

  task automatic sample(input string where);
    samples++;
    note_unknown(where);
  endtask

  // A change is judged 1 ps later, once its time step has settled (an asynchronous reset takes
  // unknown flops to 0 through several zero-time steps).
  always @(hold or busy or done or err or n_osc or n_ref)
    if (watching) begin
      #0.001;
      note_unknown("output change");
    end

  // 1 ns after an event, then 1 ns after each of the next 40 reference edges (in its own thread).
  task automatic sample_release(input string where);
    #1.0;
    sample(where);
    fork
      begin
        for (int i = 0; i < 40; i++) begin
          @(posedge clk_ref);
          #1.0;
          sample({where, ", a reference edge after"});
        end
      end
    join_none
  endtask

  always @(negedge rst_n) if (watching) begin #1.0; sample("RST_N low"); end
  always @(posedge rst_n) if (watching) sample_release("RST_N released");
  always @(negedge en)    if (watching) begin #1.0; sample("EN low"); end
  always @(posedge en)    if (watching) sample_release("EN released");

  // ---------------------------------------------------------------------------------------
  // Driving
  // ---------------------------------------------------------------------------------------
  real e;

  task automatic pulse_start();
    raise_start(T_REF * 60.0);
  endtask

  // Wait until the measured window runs: the estimation has ended and a few periods more.
  task automatic until_window(input string cas);
    fork
      wait (n_dec == 1);
      #(T_REF * 3000.0);
    join_any
    disable fork;
    check(n_dec == 1, cas, "the estimation did not end");
    #(T_REF * (1.0 + 2.0 * urand()));
    check(busy === 1'b1, cas, "the conversion ended before the disturbance");
  endtask

  // A conversion from EN high with START raised now, checked in full.
  task automatic next_conversion(input string cas, input int tp, input int tm);
    trim_p = 2'(tp);
    trim_m = 4'(tm);
    #(T_REF * (0.2 + urand()));
    pulse_start();
    wait_end(2.2e9);
    check_result(cas, tp, tm, e);
  endtask

  // A full wake with START raised during it, then a checked conversion.
  task automatic wake_conversion(input string cas, input int tp, input int tm);
    convert(tp, tm, 0);
    check_result(cas, tp, tm, e);
  endtask

  // Trim words for a 140 kHz die, from the table: for each TRIM_P, the TRIM_M that ends in DONE
  // within 15 ms with a measured window of at least 0.6 ms after the estimation (so that a
  // disturbance can fall inside it); -1 where there is none.
  localparam real F_DIE = 140.0e3;
  int wm [0:3];

  function automatic int reset_tm(input int tp);
    int  best;
    real t, t_best, t_est;
    best   = -1;
    t_best = 15.0;
    for (int tm = 0; tm < 16; tm++)
      if (outcome(tp, tm, F_DIE) == 1) begin
        t     = est_ms(tp, tm, F_DIE);
        t_est = 1.0e3 * window_m(tm) * (1 << tp) / F_DIE;
        if (t <= t_best && t - t_est >= 0.6) begin
          best   = tm;
          t_best = t;
        end
      end
    return best;
  endfunction

  // The TRIM_P nearest to want that has a word (-1: none at all).
  function automatic int word_tp(input int want);
    for (int d = 0; d < 4; d++) begin
      if (want + d < 4 && wm[want + d] >= 0) return want + d;
      if (want - d >= 0 && wm[want - d] >= 0) return want - d;
    end
    return -1;
  endfunction

  // ---------------------------------------------------------------------------------------
  // Disturbances
  // ---------------------------------------------------------------------------------------
  initial begin
    int tp, tm, tp2, tm2;
    for (int i = 0; i < 4; i++) wm[i] = reset_tm(i);
    $display("words    at %.0f kHz, TRIM_M for TRIM_P 0..3 (-1: none): %0d %0d %0d %0d", F_DIE * 1.0e-3,
             wm[0], wm[1], wm[2], wm[3]);
    if (word_tp(0) < 0) begin
      check(1'b0, "reset", "no trim word gives a DONE at 140 kHz: the reset test cannot run");
      $display("unknown_outputs = %0d", unknown);
      $display("samples = %0d", samples);
      $display("checks = %0d", n_checks);
      $display("failures = %0d", n_fail);
      $finish;
    end
    // Power-up: every flop unknown, RST_N and EN high, both clocks running (the ring is held:
    // HOLD is unknown).
    rst_n = 1'b1;
    en    = 1'b1;
    set_die(1, 27.0, 1.8, F_DIE);
    #(T_REF * 3.4);
    watching = 1'b1;
    rst_n    = 1'b0;
    #(T_REF * 2.5);
    rst_n    = 1'b1;
    tp       = word_tp(0);
    tm       = wm[tp];
    trim_p   = 2'(tp);
    trim_m   = 4'(tm);
    #(T_REF * 5.3);
    start = 1'b1;                                  // during the wake: pending
    wait_busy_or_err(T_REF * 60.0);
    start = 1'b0;
    wait_end(2.2e9);
    check_result("powerup", tp, tm, e);

    // RST_N low mid-window, on reference edges (P 1, 140 kHz) and on oscillator edges (P 8).
    for (int i = 0; i < 2; i++) begin
      tp = word_tp((i == 0) ? 0 : 3);
      tm = wm[tp];
      set_die(1, 27.0, 1.8, F_DIE);
      wake_conversion("rst", tp, tm);
      next_conversion("rst", tp, tm);
      pulse_start();
      until_window("rst");
      rst_n = 1'b0;
      #(T_REF * (1.5 + urand()));
      check(busy === 1'b0 && done === 1'b0 && err === 1'b0 && hold === 1'b0 && n_osc === 16'd0
            && n_ref === 16'd0, "rst", $sformatf("outputs under RST_N: HOLD %b BUSY %b DONE %b ERR %b N_OSC %0d N_REF %0d",
                                                 hold, busy, done, err, n_osc, n_ref));
      rst_n = 1'b1;
      #(T_REF * (4.0 + 3.0 * urand()));
      pulse_start();                               // during the wake after the reset
      wait_end(2.2e9);
      check_result("rst", tp, tm, e);
    end

    // EN low mid-window, START raised and lowered while EN is low: cancelled (no take after the
    // wake); a START after it converts.
    for (int i = 0; i < 2; i++) begin
      tp = word_tp((i == 0) ? 1 : 2);
      tm = wm[tp];
      pulse_start();
      until_window("en");
      en = 1'b0;
      #(T_REF * (2.0 + urand()));
      check(busy === 1'b0 && done === 1'b0 && hold === 1'b0, "en",
            $sformatf("outputs with EN low: HOLD %b BUSY %b DONE %b", hold, busy, done));
      trim_p = 2'(tp);
      trim_m = 4'(tm);
      start  = 1'b1;
      #(T_REF * 1.2);
      start  = 1'b0;
      #(T_REF * urand());
      n_take = 0;
      n_rcpt = 0;
      en = 1'b1;
      wait_ref_edges(60);
      check(n_take == 0 && n_rcpt == 0 && busy === 1'b0, "en",
            $sformatf("START raised while EN was low: %0d receipts, %0d takes after EN rose (none expected)", n_rcpt, n_take));
      pulse_start();
      wait_end(2.2e9);
      check_result("en", tp, tm, e);
    end

    // EN and RST_N low together mid-window.
    pulse_start();
    until_window("both");
    en    = 1'b0;
    rst_n = 1'b0;
    #(T_REF * 2.3);
    rst_n = 1'b1;
    #(T_REF * 1.1);
    en    = 1'b1;
    wait_ref_edges(6);
    tp = word_tp(0);
    next_conversion("both", tp, wm[tp]);

    // A trim word change mid-conversion: the latched word counts; the next conversion takes the
    // new one.
    for (int i = 0; i < 2; i++) begin
      tp  = word_tp((i == 0) ? 0 : 3);
      tm  = wm[tp];
      tp2 = word_tp(3 - tp);                     // another word, where the table has one
      tm2 = wm[tp2];
      if (tp2 == tp)
        for (int c = 0; c < 16; c++)
          if (c != tm && outcome(tp, c, F_DIE) == 1 && est_ms(tp, c, F_DIE) <= 40.0) tm2 = c;
      trim_p = 2'(tp);
      trim_m = 4'(tm);
      pulse_start();
      until_window("trim");
      trim_p = 2'(tp2);
      trim_m = 4'(tm2);
      wait_end(2.2e9);
      check_result("trim", tp, tm, e);
      check(tp2 != tp || tm2 != tm, "trim", "no second trim word with a DONE at 140 kHz");
      next_conversion("trim", tp2, tm2);
    end

    // A missing reference mid-window: ERR from the reference watchdog (BUSY, a register of the
    // reference domain, stays high), outputs known while it is missing; then (a) the reference
    // back: BUSY falls, ERR stays until a START, which converts; (b) EN low while it is missing,
    // EN high, the reference back: the wake and a conversion.
    for (int i = 0; i < 2; i++) begin
      tp = word_tp(1);
      tm = wm[tp];
      trim_p = 2'(tp);
      trim_m = 4'(tm);
      pulse_start();
      until_window("ref");
      ref_run = 1'b0;
      fork
        wait (err === 1'b1);
        #(T_REF * 300.0);                          // 512 OSC edges at 140 kHz: 112 periods
      join_any
      disable fork;
      check(err === 1'b1 && busy === 1'b1, "ref", $sformatf("CLK_REF missing: ERR %b BUSY %b (1 and 1 expected)", err, busy));
      for (int k = 0; k < 5; k++) begin
        #(T_REF * 7.7);
        sample("CLK_REF missing");
      end
      if (i == 0) begin
        ref_run = 1'b1;
        sample_release("CLK_REF back");
        wait_ref_edges(6);
        check(err === 1'b1 && busy === 1'b0, "ref", $sformatf("CLK_REF back: ERR %b BUSY %b (ERR expected until START)", err, busy));
        next_conversion("ref", tp, tm);
      end else begin
        en = 1'b0;
        #(T_REF * 2.0);
        check(err === 1'b0 && busy === 1'b0 && hold === 1'b0, "ref",
              $sformatf("EN low while CLK_REF is missing: ERR %b BUSY %b HOLD %b", err, busy, hold));
        en = 1'b1;
        #(T_REF * 3.0);
        sample("EN high, CLK_REF missing");
        ref_run = 1'b1;
        sample_release("CLK_REF back");
        #(T_REF * 2.2);
        next_conversion("ref", tp, tm);
      end
    end

    // A stopped oscillator mid-window (stuck low, then stuck high): ERR from the oscillator
    // watchdog; then OSC back and (a) a START converts, (b) EN low and high, a conversion.
    for (int i = 0; i < 2; i++) begin
      tp = word_tp(0);
      tm = wm[tp];
      trim_p = 2'(tp);
      trim_m = 4'(tm);
      pulse_start();
      until_window("osc");
      osc_force = 1 + i;
      wait_end(T_REF * 200.0);
      check_err("osc", $sformatf("OSC stuck %s mid-window", i ? "high" : "low"));
      sample("OSC stopped");
      osc_force = 0;
      #1.0;
      sample("OSC back");
      if (i == 0) next_conversion("osc", tp, tm);
      else begin
        en = 1'b0;
        #(T_REF * 2.0);
        wake_conversion("osc", tp, tm);
      end
    end

    // RST_N and EN low with neither clock running, released while they are still stopped, then
    // both back: the wake and a conversion.
    pulse_start();
    until_window("noclk");
    ref_run   = 1'b0;
    osc_force = 1;
    #(T_REF * 1.7);
    rst_n = 1'b0;
    en    = 1'b0;
    #(T_REF * 2.0);
    rst_n = 1'b1;
    en    = 1'b1;
    #(T_REF * 3.0);
    sample("released with no clock");
    check(busy === 1'b0 && done === 1'b0 && err === 1'b0 && hold === 1'b0, "noclk",
          $sformatf("released with no clock: HOLD %b BUSY %b DONE %b ERR %b", hold, busy, done, err));
    ref_run   = 1'b1;
    osc_force = 0;
    sample_release("both clocks back");
    #(T_REF * 5.5);
    pulse_start();
    wait_end(2.2e9);
    check_result("noclk", tp, tm, e);

    wait_ref_edges(45);                            // the last release's samples
    check(samples > 0, "reset", "no sample point");
    $display("unknown_outputs = %0d", unknown);
    $display("samples = %0d", samples);
    $display("checks = %0d", n_checks);
    $display("failures = %0d", n_fail);
    $finish;
  end

endmodule
