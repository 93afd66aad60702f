// jts_fdc_tb: the converter's self-checking bench (rtl/jts_fdc.sv) around the oscillator's
// real-number model (jts_osc_model), in Icarus (the architecture, section "Converter"; the design
// review's R5, R6, F4, G2, G5 and the second review's cases 2 and 3).
//
//   iverilog -g2012 -I rtl -I model -I tb -o build/fdc/jts_fdc_tb.vvp tb/jts_fdc_tb.sv \
//     rtl/jts_fdc.sv model/jts_osc_model.sv
//   vvp -n build/fdc/jts_fdc_tb.vvp
//
// Every check is counted; each failure is printed with its case and figures; the last two lines
// are `checks = N` and `failures = N`. Fixed seeds; no limit is a wall-clock time. Every case
// takes its expected outcome (DONE, or the table's ERR) and the entries it checks from
// jts_fdc_lut itself, never from the table's particular stop counts; a case that finds no trim
// word or frequency to run says so (a failed check, or "not run" printed for a near-1 draw).
// Built with -I tb/lut_handover first and run with +handover, it runs the random and near-1
// ratios against that test table (its header says why) and checks that the window's hand-over to
// reference edges ran; and the slowest and fastest dies, which that table converts in full.
//
// Cases: every trim word (trim); random trim words and ratios on both sides of f_REF (ratio);
// ratios near 1 (near1); the calibration word on the ss_cold die at 10 C and the ff_hot die at
// 60 C, 1.6 to 2.0 V (cal); TRIM_P 0 and 2 at one prescaled ratio and TRIM_M (f4); TRIM_P changed between
// conversions with OSC running, the pins moved mid-conversion (trimrun); START (start); K < 2
// (ksmall); both watchdogs (wdog); the slowest and fastest dies (slow, fast).
//
// The shared part (the converter around the model, the checks of one conversion, task
// check_result) is tb/jts_fdc_bench.svh, whose header says what one conversion's checks are.
`timescale 1ns / 1ps

module jts_fdc_tb;

  `include "jts_fdc_bench.svh"

  // ---------------------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------------------
  task automatic summary(input string cas, input int n);
    $display("%-8s %4d conversions, worst ratio error %.3f counts of the faster counter; results from W_r's pair %0d, from W_o's %0d, against the entry's named counter %0d",
             cas, n, worst_e, n_to_ref, n_to_osc, n_handed);
    n_to_ref = 0;
    n_to_osc = 0;
  endtask

  // Every trim word once, on alternating sides of f_REF.
  task automatic case_trim();
    real r, e, f;
    int  tp, tm, n, side;
    worst_e = 0.0;
    n = 0;
    for (int w = 0; w < 64; w++) begin
      tp   = w >> 4;
      tm   = w & 15;
      side = w & 1;
      r    = pick_ratio(tp, tm, side, 40.0);
      if (r == 0.0) r = pick_ratio(tp, tm, 1 - side, 40.0);
      if (r != 0.0) begin
        set_die(1, 27.0, 1.8, r * (1 << tp) * F_REF);
        convert(tp, tm, w % 3 == 2);
        check_result("trim", tp, tm, e);
      end else begin
        // no frequency in range gives a DONE: the table's ERR is checked instead, at a frequency
        // (8 kHz .. 3 MHz) whose entries are all invalid
        f = 0.0;
        for (int i = 0; i < 200 && f == 0.0; i++) begin
          f = F_MIN * $pow(F_MAX / F_MIN, urand());
          if (outcome(tp, tm, f) != 0 || est_ms(tp, tm, f) > 40.0) f = 0.0;
        end
        check(f != 0.0, "trim", $sformatf("TRIM_P %0d TRIM_M %0d: no frequency in 8 kHz .. 3 MHz with a certain outcome", tp, tm));
        if (f != 0.0) begin
          set_die(1, 27.0, 1.8, f);
          convert(tp, tm, 0);
          check_table_err("trim", tp, tm);
          $display("trim     TRIM_P %0d TRIM_M %2d: no frequency in 8 kHz .. 3 MHz gives a valid entry; ERR checked at %.1f Hz",
                   tp, tm, f);
        end
      end
      n++;
    end
    summary("trim", n);
  endtask

  // Random trim words and ratios on both sides of f_REF.
  task automatic case_rand(input int n_rand);
    real r, e;
    int  tp, tm, n;
    worst_e = 0.0;
    n = 0;
    while (n < n_rand) begin
      tp = $urandom(seed) % 4;
      tm = $urandom(seed) % 16;
      seed = seed + 1;
      r  = pick_ratio(tp, tm, n & 1, 40.0);
      if (r != 0.0) begin
        set_die(1, 27.0, 1.8, r * (1 << tp) * F_REF);
        convert(tp, tm, (n % 4 == 3));
        check_result("ratio", tp, tm, e);
        n++;
      end
    end
    summary("ratio", n);
  endtask

  // Ratios near 1, within +-w / M: K about M, where the estimate cannot tell the slower clock.
  // The trim words run through those whose table has a valid entry there (for the product table,
  // the groups whose dies cross f_p = f_REF), the smallest windows first (the widest band around
  // K = M); where none has, through M = 8 .. 24 at every TRIM_P, each reported as not run.
  function automatic real near_ratio(input int tp, input int tm, input real w);
    real r;
    repeat (50) begin
      r = 1.0 + (2.0 * urand() - 1.0) * w / window_m(tm);
      if (r * (1 << tp) * F_REF >= F_MIN && r * (1 << tp) * F_REF <= F_MAX
          && outcome(tp, tm, r * (1 << tp) * F_REF) == 1)
        return r;
    end
    return 0.0;
  endfunction

  task automatic case_near(input int n_near, input real w);
    real r, e;
    int  tp, tm, n, n_w;
    int  words[64];
    worst_e = 0.0;
    n_w = 0;
    for (int m = 0; m < 16; m++)
      for (int p = 0; p < 4; p++)
        if (near_ratio(p, m, w) != 0.0) words[n_w++] = 16 * p + m;
    n = 0;
    while (n < n_near) begin
      if (n_w > 0) begin
        tp = words[n % n_w] / 16;
        tm = words[n % n_w] % 16;
      end else begin
        tp = n % 4;
        tm = n % 6;
      end
      r = near_ratio(tp, tm, w);
      if (r != 0.0) begin
        set_die(1, 27.0, 1.8, r * (1 << tp) * F_REF);
        convert(tp, tm, 0);
        check_result("near1", tp, tm, e);
      end else
        $display("near1    TRIM_P %0d TRIM_M %0d: no valid entry near r = 1 in 50 draws: not run", tp, tm);
      n++;
    end
    summary("near1", n);
  endtask

  // The calibration word (P = 8, M = 1536) on the slow corner's nominal die at 10 C and the fast
  // corner's at 60 C, at 1.6, 1.8 and 2.0 V: DONE, not ERR (design review G5; second review,
  // case 2), with every check of a conversion.
  task automatic case_calibration();
    real e;
    worst_e = 0.0;
    for (int c = 0; c < 2; c++)
      for (int v = 0; v < 3; v++) begin
        set_die(c == 0 ? 0 : 2, c == 0 ? 10.0 : 60.0, 1.6 + 0.2 * v, 0.0);
        convert(3, 15, v == 1);
        check_result("cal", 3, 15, e);
        $display("cal      corner %0d at %4.1f C, %.1f V: f %9.1f Hz, DONE %b ERR %b, N_OSC %0d N_REF %0d",
                 m_corner, m_temp, m_vdd, die_hz(), done, err, n_osc, n_ref);
      end
    summary("cal", 6);
  endtask

  // Two rows of the table, TRIM_P = 0 and 2, at the same prescaled ratio and TRIM_M select their
  // own entries (design review F4): check_as_table compares the entry used with
  // jts_fdc_lut(TRIM_P, TRIM_M, p, b) for each. TRIM_M runs through the words for which both rows
  // hold a valid entry (the product table gives each row the windows of its class's dies), else
  // through M = 24, 48, 96.
  function automatic bit rows_share(input int tpa, input int tpb, input int tm);
    bit got;
    got = 1'b0;
    for (int p = 1; p < 16; p++)
      for (int b = 0; b < 2; b++)
        if (e_valid(jts_fdc_lut(2'(tpa), 4'(tm), 4'(p), 1'(b))) && e_valid(jts_fdc_lut(2'(tpb), 4'(tm), 4'(p), 1'(b))))
          got = 1'b1;
    return got;
  endfunction

  task automatic case_f4();
    localparam int TPA = 0, TPB = 2;
    real r, fa, fb;
    int  tm, oa, ob, tries, best, n_sh;
    int  shared[16];
    logic [JTS_LUT_W-1:0] ea, eb;
    worst_e = 0.0;
    n_sh = 0;
    for (int m = 0; m < 16; m++) if (rows_share(TPA, TPB, m)) shared[n_sh++] = m;
    for (int i = 0; i < 6; i++) begin
      tm = (n_sh > 0) ? shared[i % n_sh] : 3 + 2 * (i % 3);
      // a ratio (both rows' raw f in 8 kHz .. 3 MHz) with a certain outcome for each row, DONE
      // for both where one of 200 draws gives it
      best = 0;
      fa   = 0.0;
      for (tries = 0; tries < 200 && best < 2; tries++) begin
        r  = (F_MIN / F_REF) * $pow((F_MAX / (1 << TPB)) / F_MIN, urand());
        if (i & 1) r = fmax(r, 1.0 + urand()); else r = fmin(r, 1.0 - 0.5 * urand());
        oa = outcome(TPA, tm, (1 << TPA) * r * F_REF);
        ob = outcome(TPB, tm, (1 << TPB) * r * F_REF);
        if (oa >= 0 && ob >= 0 && r * F_REF >= F_MIN
            && (oa == 0 || est_ms(TPA, tm, (1 << TPA) * r * F_REF) <= 40.0)
            && (ob == 0 || est_ms(TPB, tm, (1 << TPB) * r * F_REF) <= 40.0) && oa + ob + 1 > best) begin
          best = oa + ob + 1;
          fa   = (1 << TPA) * r * F_REF;
        end
      end
      check(fa > 0.0, "f4", $sformatf("M %0d: no ratio with a certain outcome for TRIM_P %0d and %0d",
                                      window_m(tm), TPA, TPB));
      if (fa > 0.0) begin
        r  = fa / ((1 << TPA) * F_REF);
        fb = (1 << TPB) * r * F_REF;
        ea = entry_for(TPA, tm, $rtoi(window_m(tm) / r + 0.5));
        eb = entry_for(TPB, tm, $rtoi(window_m(tm) / r + 0.5));
        set_die(1, 27.0, 1.8, fa);
        convert(TPA, tm, 0);
        check_as_table("f4", TPA, tm);
        set_die(1, 27.0, 1.8, fb);
        convert(TPB, tm, 0);
        check_as_table("f4", TPB, tm);
        $display("f4       r %.4f M %0d: entry at TRIM_P %0d %h, at TRIM_P %0d %h%s", r, window_m(tm), TPA, ea,
                 TPB, eb, (ea == eb) ? " (the table gives both rows the same entry here)" : "");
      end
    end
    summary("f4", 12);
  endtask

  // TRIM_P changed between conversions with OSC running (design review G2): one wake, then
  // conversions back to back at one frequency, each with a new TRIM_P (and a TRIM_M that gives
  // it valid entries), the trim pins moved at random times between and during conversions.
  task automatic case_trim_running();
    real f, e, r;
    int  tp, tm, n;
    int  seq [0:7] = '{0, 3, 1, 2, 0, 2, 3, 1};
    worst_e = 0.0;
    n = 0;
    f = 150.0e3;
    set_die(1, 27.0, 1.8, f);
    en = 1'b0;
    #(T_REF * 2.0);
    en = 1'b1;
    wait_ref_edges(40);
    for (int i = 0; i < 8; i++) begin
      tp = seq[i];
      r  = f / ((1 << tp) * F_REF);
      tm = find_tm(tp, f, 40.0, 1'b0);                 // a DONE, else the table's ERR
      if (tm < 0) tm = find_tm(tp, f, 40.0, 1'b1);
      check(tm >= 0, "trimrun", $sformatf("no TRIM_M gives a certain outcome at %.0f Hz, P %0d", f, 1 << tp));
      if (tm >= 0) begin
        #(T_REF * (0.5 + 3.0 * urand()));
        trim_p = 2'(tp);
        trim_m = 4'(tm);
        #(T_REF * (0.5 + 3.0 * urand()));
        start = 1'b1;
        // BUSY alone: the previous conversion's ERR (an invalid entry) stays up until this
        // request's receipt, so it tells nothing about this request
        wait_busy(T_REF * 10.0);
        check(busy === 1'b1, "trimrun", $sformatf("BUSY did not rise within 10 reference periods of START (%s)",
                                                  conv_id(tp, tm)));
        start = 1'b0;
        #(T_REF * (2.0 + 5.0 * urand()));
        trim_p = trim_p + 2'd1;          // moved during the conversion: the latched word counts
        trim_m = trim_m ^ 4'b0101;
        wait_end(2.2e9);
        check_as_table("trimrun", tp, tm);
        n++;
      end
    end
    summary("trimrun", n);
  endtask

  // START (second review, case 3).
  task automatic case_start();
    real e, t0;
    int  k, takes, tp, tm;
    worst_e = 0.0;
    set_die(1, 27.0, 1.8, 140.0e3);
    // a trim word that the table ends in DONE at 140 kHz within 15 ms
    tm = -1;
    for (tp = 0; tp < 4 && tm < 0; tp++) tm = find_tm(tp, 140.0e3, 15.0, 1'b0);
    tp = tp - 1;
    check(tm >= 0, "start", "no trim word gives a DONE at 140 kHz: the START cases cannot run");
    if (tm < 0) return;
    trim_p = 2'(tp);
    trim_m = 4'(tm);
    // Raised during the wake, off the reference's edges: pending, taken at the wake's end (the
    // 34th reference edge after EN: 33 whole periods); HOLD rises on the 4th.
    for (int i = 0; i < 4; i++) begin
      convert(tp, tm, 0);
      check(hold_edge == 4, "start", $sformatf("HOLD rose on reference edge %0d after EN, not the 4th", hold_edge));
      check(take_edge == 34, "start",
            $sformatf("START raised %.2f periods after EN was taken on edge %0d, not the 34th",
                      (t_start - t_en) / T_REF, take_edge));
      check_result("start", tp, tm, e);
    end
    // Raised just after and just before a reference edge, after the wake: received on the third
    // reference edge after it (two synchroniser flops, then the receipt: BUSY), taken on the
    // fourth.
    for (int i = 0; i < 2; i++) begin
      en = 1'b0;
      #(T_REF * 2.0);
      en = 1'b1;
      wait_ref_edges(40);
      #((i == 0) ? 1.0 : T_REF / 2.0 - 1.0);   // clk_ref rose 1 ns ago / falls ... rises in 1 ns
      if (i == 1) #(T_REF / 2.0);
      k = ref_since_en;
      start = 1'b1;
      wait_busy_or_err(T_REF * 10.0);
      wait_ref_edges(2);
      check(busy === 1'b1 && rcpt_edge - k == 3 && take_edge - k == 4, "start",
            $sformatf("START raised %s a reference edge: received %0d edges later, taken %0d (3 and 4 expected)",
                      i ? "1 ns before" : "1 ns after", rcpt_edge - k, take_edge - k));
      start = 1'b0;
      wait_end(2.2e9);
      check_result("start", tp, tm, e);
    end
    // Held high for a whole conversion and 100 periods beyond: one conversion, DONE stays.
    en = 1'b0;
    #(T_REF * 1.5);
    n_take = 0;
    en = 1'b1;
    #(T_REF * 3.3);
    start = 1'b1;
    wait_end(2.2e9);
    check_result("start", tp, tm, e);
    wait_ref_edges(100);
    check(n_take == 1 && done === 1'b1 && busy === 1'b0, "start",
          $sformatf("START held high: %0d takes, DONE %b BUSY %b after 100 more periods", n_take, done, busy));
    // A rising START clears DONE on the edge that receives it, where BUSY rises (registers).
    start = 1'b0;
    #(T_REF * 3.0);
    check(done === 1'b1, "start", "DONE fell with START");
    start = 1'b1;
    #0.001;
    check(done === 1'b1, "start", "DONE fell at once with START (it is a register of the reference domain)");
    wait_busy(T_REF * 4.0);
    #0.001;
    check(busy === 1'b1 && done === 1'b0, "start",
          $sformatf("START after DONE: BUSY %b DONE %b 3 reference edges on (BUSY up and DONE down on the receipt expected)", busy, done));
    start = 1'b0;
    wait_end(2.2e9);
    check_result("start", tp, tm, e);
    // A short pulse (3 ns), during the wake and after it: taken.
    for (int i = 0; i < 2; i++) begin
      en = 1'b0;
      #(T_REF * 1.5);
      n_take = 0;
      en = 1'b1;
      #(T_REF * ((i == 0) ? 7.3 : 45.6));
      start = 1'b1;
      #3.0;
      start = 1'b0;
      wait_end(2.2e9);
      check(n_take == 1, "start", $sformatf("3 ns START pulse %s the wake: %0d takes", i ? "after" : "during", n_take));
      check_result("start", tp, tm, e);
    end
    // Raised again 1.5 periods after the take (a 3 ns pulse): received, it aborts the conversion and
    // starts a new one (two takes); the second conversion is correct.
    en = 1'b0;
    #(T_REF * 1.5);
    n_take = 0;
    en = 1'b1;
    #(T_REF * 5.2);
    start = 1'b1;
    wait_busy_or_err(T_REF * 60.0);
    start = 1'b0;
    wait (n_take == 1);
    #(T_REF * 1.5);
    start = 1'b1;
    #3.0;
    start = 1'b0;
    wait_end(2.2e9);
    wait_ref_edges(8);
    check(n_take == 2 && busy === 1'b0, "start",
          $sformatf("START 1.5 periods after the take: %0d takes (2 expected: abort and restart)", n_take));
    check_result("start", tp, tm, e);
    // Raised again mid-conversion: received within three reference edges, BUSY stays high, the
    // conversion restarts (a second take one edge later), and the new conversion's result is
    // correct.
    for (int i = 0; i < 3; i++) begin
      en = 1'b0;
      #(T_REF * 1.5);
      n_take = 0;
      en = 1'b1;
      #(T_REF * 5.2);
      start = 1'b1;
      wait_busy_or_err(T_REF * 60.0);
      start = 1'b0;
      wait (n_take == 1);
      #(T_REF * (5.0 + 20.0 * i + 3.0 * urand()));
      check(busy === 1'b1, "start", "conversion ended before the second START");
      k = ref_since_en;
      start = 1'b1;
      t0 = $realtime;
      fork
        wait (n_take == 2);
        #(T_REF * 6.0);
      join_any
      disable fork;
      check(n_take == 2 && busy === 1'b1 && done === 1'b0 && ref_since_en - k <= 4, "start",
            $sformatf("second START: %0d takes, BUSY %b, DONE %b, %0d edges after it (a restart within 4 expected)",
                      n_take, busy, done, ref_since_en - k));
      start = 1'b0;
      wait_end(2.2e9);
      check_result("start", tp, tm, e);
    end
    // A rising START clears ERR (from K < 2) on the edge that receives it.
    set_die(1, 27.0, 1.8, 1.0e6);
    convert(0, 0, 0);
    check_err("start", "K < 2 before the clear");
    start = 1'b1;
    wait_busy(T_REF * 4.0);
    #0.001;
    check(err === 1'b0 && busy === 1'b1, "start", $sformatf("START after ERR: ERR %b BUSY %b on the receipt", err, busy));
    start = 1'b0;
    wait_end(2.2e9);
    summary("start", n_conv);
  endtask

  // K < 2 ends in ERR (the second review, case 2): a fast die with a short window.
  task automatic case_k_small();
    int tp, tm;
    for (int i = 0; i < 3; i++) begin
      tp = i;
      tm = 0;
      set_die(1, 27.0, 1.8, (i == 0) ? 1.0e6 : 3.0e6);
      convert(tp, tm, 0);
      check_err("ksmall", $sformatf("K = %.2f (P %0d, M %0d)", window_m(tm) * (1 << tp) * F_REF / die_hz(),
                                   1 << tp, window_m(tm)));
    end
  endtask

  // Watchdogs (design review R6, G2, H1). OSC stuck low and high with START raised during the
  // wake: ERR within OWD_LIM to OWD_LIM + 3 reference edges of the take. OSC stopping
  // mid-conversion: ERR 8 to 12 reference periods after its last edge. CLK_REF stopping after the
  // receipt, at four points: ERR within 256 P raw OSC edges (plus a few of synchroniser) of the
  // last reference edge, BUSY staying high (a register of the reference domain); ERR stays high
  // while the reference is missing, a START raised then included; once it is back, BUSY falls,
  // ERR stays and that START is dropped (the reference watchdog ends a pending request); a new
  // START converts.
  task automatic case_watchdogs();
    int  n_ref_edges, n_osc_edges, P, tm;
    real e, t_last;
    for (int s = 1; s <= 2; s++) begin
      osc_force = s;
      set_die(1, 27.0, 1.8, 140.0e3);
      convert(0, 4, 0);
      n_ref_edges = count_in(L_REF, t_take, $realtime);
      check_err("wdog", $sformatf("OSC stuck %s", (s == 1) ? "low" : "high"));
      check(n_ref_edges >= OWD_LIM && n_ref_edges <= OWD_LIM + 3, "wdog",
            $sformatf("OSC stuck %s: ERR %0d reference edges after the take", (s == 1) ? "low" : "high",
                      n_ref_edges));
      $display("wdog     OSC stuck %-4s: ERR on reference edge %0d after the take",
               (s == 1) ? "low" : "high", n_ref_edges);
      osc_force = 0;
    end
    for (int i = 0; i < 3; i++) begin
      set_die(1, 27.0, 1.8, 140.0e3);
      tm = find_tm(i, 140.0e3, 40.0, 1'b0);
      if (tm < 0) tm = 6;                          // the conversion's outcome does not matter here
      en = 1'b0;
      trim_p = 2'(i);
      trim_m = 4'(tm);
      #(T_REF * 2.0);
      en = 1'b1;
      #(T_REF * 2.2);
      start = 1'b1;
      wait_busy_or_err(T_REF * 60.0);
      start = 1'b0;
      wait (n_take > 0);
      #(T_REF * (1.0 + 6.0 * i + urand()));
      check(busy === 1'b1, "wdog", "the conversion ended before OSC stopped");
      osc_force = 1 + (i & 1);
      t_last = (nlog[L_OSC] > 0) ? tl(L_OSC, nlog[L_OSC] - 1) : $realtime;
      if (i & 1) t_last = $realtime;               // stuck high: its last rising edge is now
      wait_end(T_REF * 200.0);
      n_ref_edges = count_in(L_REF, t_last, $realtime);
      check_err("wdog", "OSC stopped mid-conversion");
      check(n_ref_edges >= OWD_LIM - 1 && n_ref_edges <= 12, "wdog",
            $sformatf("OSC stopped mid-conversion: ERR %0d reference edges after its last edge", n_ref_edges));
      osc_force = 0;
    end
    for (int i = 0; i < 4; i++) begin
      P = 1 << i;
      set_die(1, 27.0, 1.8, (i == 3) ? 3.0e6 : 400.0e3);
      // a trim word that the table ends in DONE, its conversion lasting past the stop (2 ms or
      // more, 40 ms at most); else one that it ends in ERR, its estimation lasting past it
      tm = -1;
      for (int c = 0; c < 16; c++)
        if (tm < 0 && outcome(i, c, die_hz()) == 1 && est_ms(i, c, die_hz()) >= 2.0
            && est_ms(i, c, die_hz()) <= 40.0) tm = c;
      for (int c = 0; c < 16; c++)
        if (tm < 0 && outcome(i, c, die_hz()) == 0
            && 1.0e3 * window_m(c) * P / die_hz() >= 2.0) tm = c;
      check(tm >= 0, "wdog", $sformatf("no trim word at %.0f Hz, P %0d, lasts past the stop", die_hz(), P));
      if (tm < 0) tm = 15;
      en = 1'b0;
      trim_p = 2'(i);
      trim_m = 4'(tm);
      #(T_REF * 2.0);
      en = 1'b1;
      #(T_REF * 40.2);
      n_take = 0;
      start = 1'b1;
      wait_busy_or_err(T_REF * 60.0);
      start = 1'b0;
      // the receipt's own cycle (before the take), the estimation, the measured window
      #((i == 0) ? 5.0 : T_REF * (2.0 + 4.0 * i));
      check(busy === 1'b1, "wdog", "the conversion ended before CLK_REF stopped");
      ref_run = 1'b0;
      t_last  = $realtime;
      if (i > 0) t_last = tl(L_REF, nlog[L_REF] - 1);
      fork
        wait (err === 1'b1);
        #(T_REF * 400.0);
      join_any
      disable fork;
      n_osc_edges = count_closed(L_OSC, t_last + 0.001, $realtime);
      if (i == 0) n_osc_edges = -1;                // no log before the take: not counted
      check(err === 1'b1 && busy === 1'b1 && done === 1'b0, "wdog",
            $sformatf("CLK_REF stopped (P %0d): DONE %b ERR %b BUSY %b (ERR, BUSY held high expected)", P, done, err, busy));
      check(i == 0 || (n_osc_edges >= RWD_P * P && n_osc_edges <= RWD_P * P + 8), "wdog",
            $sformatf("CLK_REF stopped (P %0d): ERR %0d OSC edges after the last reference edge (%0d expected)",
                      P, n_osc_edges, RWD_P * P));
      $display("wdog     CLK_REF stopped %s (P %0d): ERR %0d OSC edges after its last edge",
               (i == 0) ? "in the receipt's cycle" : (i == 1) ? "in the estimation" : "in the window", P, n_osc_edges);
      #(T_REF * 20.0);
      check(err === 1'b1, "wdog", "ERR fell while CLK_REF is missing");
      n_take = 0;
      start  = 1'b1;
      #(T_REF * 3.0);
      start  = 1'b0;
      check(err === 1'b1, "wdog", "ERR fell with a START while CLK_REF is missing");
      ref_run = 1'b1;
      wait_ref_edges(20);
      // A request waiting for its take when the reference stopped may be taken on the first
      // reference edge back (the watchdog's flag is seen on the second), and is ended by it.
      check(n_take <= ((i == 0) ? 1 : 0) && busy === 1'b0 && err === 1'b1 && done === 1'b0, "wdog",
            $sformatf("CLK_REF back: %0d takes, BUSY %b ERR %b DONE %b (the START raised while it was missing dropped, ERR kept)",
                      n_take, busy, err, done));
      raise_start(T_REF * 10.0);
      check(busy === 1'b1, "wdog", "no receipt of a START after the reference came back");
      wait_end(2.2e9);
      check_as_table("wdog", i, tm);
    end
  endtask

  // The trim rule's words for each class's nominal die (+trim_p_C, +trim_m_C from bench fdc: the
  // rule on the model's readings at 10 and 60 C, as bench macro picks them), and the
  // calibration word (TRIM_P 3, TRIM_M 15).
  int cls_tp [0:3], cls_tm [0:3];

  function automatic bit class_words();
    bit ok;
    int v;
    ok = 1'b1;
    for (int c = 0; c < 3; c++) begin
      ok &= $value$plusargs($sformatf("trim_p_%0d=%%d", c), v);
      cls_tp[c] = v;
      ok &= $value$plusargs($sformatf("trim_m_%0d=%%d", c), v);
      cls_tm[c] = v;
    end
    cls_tp[3] = 3;
    cls_tm[3] = 15;
    return ok;
  endfunction

  // Stops and pauses of the oscillator (design review H1). At each class's trim words (its
  // nominal die at a random temperature, 0 to 70 C) and at the calibration word (each corner's
  // die at 10 or 60 C), OSC stops (stuck low or high, alternately) at a random point of the
  // conversion, from the take to the table's expected end (both windows): a conversion that was
  // still running then must end in ERR, never DONE, and ERR must come 9 to 12 reference periods
  // after OSC's last edge. A pause longer than the watchdog's limit (13 to 30 reference periods)
  // is a stop too. A pause shorter than it (1 to 6 periods, with OSC's period no more than 1.5
  // reference periods around it) must end in DONE with every count checked against the edges
  // (the ratio check is left out: the frequency has no single value across a pause).
  int n_stop_cases = 0, n_done_after_stop = 0, n_short_pauses = 0;

  // One conversion with OSC stopped (mode 1 low, 2 high) at a random point, for pause_t periods
  // (0: for good). Returns 1 when OSC was stopped while the conversion ran.
  task automatic stop_run(input string cas, input int corner, input real temp_c, input int tp, input int tm,
                          input int mode, input real pause_t, output bit stopped);
    real t_stop, t_last, t_exp, t_force;
    int  n_ref_edges;
    string what;
    set_die(corner, temp_c, (corner == 0) ? 1.6 : (corner == 1) ? 1.8 : 2.0, 0.0);
    t_exp = est_ms(tp, tm, die_hz()) * 1.0e6;
    en     = 1'b0;
    start  = 1'b0;
    trim_p = 2'(tp);
    trim_m = 4'(tm);
    #(T_REF * (1.0 + urand()));
    en = 1'b1;
    #(T_REF * (36.0 + 4.0 * urand()));
    n_take = 0;
    raise_start(T_REF * 10.0);
    fork
      wait (n_take == 1);
      #(T_REF * 10.0);
    join_any
    disable fork;
    t_stop = t_take + t_exp * urand();
    if (t_stop > $realtime) #(t_stop - $realtime);
    // A stop case: the conversion still running and its window on oscillator edges not yet
    // closed (W_o closed itself, or follows W_r down, only on an OSC edge).
    stopped = (busy === 1'b1 && t_b < 0.0);
    if (!stopped) begin                      // the windows had ended: not a stop case
      wait_end(2.2e9);
      return;
    end
    osc_force = mode;
    t_force = $realtime;
    t_last = (nlog[L_OSC] > 0) ? tl(L_OSC, nlog[L_OSC] - 1) : t_take;
    if (mode == 2 && osc_m === 1'b0) t_last = $realtime;   // stuck high: a rising edge now
    if (pause_t > 0.0) begin
      fork
        #(pause_t * T_REF);
        wait (busy !== 1'b1);
      join_any
      disable fork;
      osc_force = 0;
    end
    wait_end(2.2e9);
    osc_force = 0;
    // Stuck high makes a rising edge: where that very edge closed the window on oscillator edges
    // (W_o fell at the time of the force), the windows had ended on a real edge, and the result
    // stands: not a stop case.
    if (t_b >= t_force && t_b - t_force < 1.0) begin
      stopped = 1'b0;
      $display("stop     OSC %s at %.3f ms after the take: its own edge closed the window (TRIM_P %0d TRIM_M %0d): not a stop case",
               (mode == 1) ? "low" : "high", (t_force - t_take) * 1.0e-6, tp, tm);
      return;
    end
    if (pause_t > 0.0 && pause_t < 7.0) begin
      n_short_pauses++;
      counts_only = 1'b1;
      check_as_table(cas, tp, tm);
      counts_only = 1'b0;
      return;
    end
    n_stop_cases++;
    if (done === 1'b1) n_done_after_stop++;
    n_ref_edges = count_in(L_REF, t_last, $realtime);
    if (pause_t > 0.0) what = $sformatf("paused %.1f periods", pause_t);
    else               what = "stopped";
    check_err(cas, $sformatf("OSC %s %s after the take (TRIM_P %0d TRIM_M %0d)", what,
                             (mode == 1) ? "low" : "high", tp, tm));
    check(done === 1'b1 || pause_t > 0.0 || (n_ref_edges >= OWD_LIM - 1 && n_ref_edges <= 12), cas,
          $sformatf("ERR %0d reference edges after OSC's last edge (%0d to 12 expected; stopped %s %.3f ms after the take, %.1f Hz, TRIM_P %0d TRIM_M %0d)",
                    n_ref_edges, OWD_LIM - 1, (mode == 1) ? "low" : "high", (t_stop - t_take) * 1.0e-6, die_hz(), tp, tm));
  endtask

  task automatic case_stops(input int n_per_class, input int n_cal, input int n_pause);
    bit  stopped;
    int  c, tm, n, tries;
    real t;
    n_stop_cases      = 0;
    n_done_after_stop = 0;
    n_short_pauses    = 0;
    for (int k = 0; k < 4; k++) begin
      n = 0;
      tries = 0;
      while (n < ((k < 3) ? n_per_class : n_cal) && tries < 400) begin
        tries++;
        c = (k < 3) ? k : tries % 3;
        t = (k < 3) ? 70.0 * urand() : ((tries & 2) ? 60.0 : 10.0);
        set_die(c, t, (c == 0) ? 1.6 : (c == 1) ? 1.8 : 2.0, 0.0);
        if (outcome(cls_tp[k], cls_tm[k], die_hz()) != 1) continue;
        stop_run("stop", c, t, cls_tp[k], cls_tm[k], 1 + (tries & 1), 0.0, stopped);
        n += stopped;
      end
      check(n == ((k < 3) ? n_per_class : n_cal), "stop",
            $sformatf("word %0d (TRIM_P %0d TRIM_M %0d): %0d stop cases run of %0d", k, cls_tp[k], cls_tm[k], n,
                      (k < 3) ? n_per_class : n_cal));
    end
    // Pauses: shorter and longer than the watchdog's limit, at the classes' words.
    for (int i = 0; i < n_pause; i++) begin
      c = i % 3;
      tries = 0;
      do begin
        t = 70.0 * urand();
        set_die(c, t, (c == 0) ? 1.6 : (c == 1) ? 1.8 : 2.0, 0.0);
        tries++;
      end while (tries < 50 && (outcome(cls_tp[c], cls_tm[c], die_hz()) != 1 || die_hz() < 1.5 * F_REF));
      if (tries < 50) begin
        stop_run("pause", c, t, cls_tp[c], cls_tm[c], 1 + (i & 1),
                 (i & 2) ? 13.0 + 17.0 * urand() : 1.0 + 5.0 * urand(), stopped);
        if (!stopped) i--;                     // ended before the pause: draw again
      end
    end
    $display("stop     %0d stop cases (OSC stopped, or paused past the watchdog's limit, mid-conversion): %0d ended in DONE; %0d short pauses ended in DONE with their counts checked",
             n_stop_cases, n_done_after_stop, n_short_pauses);
  endtask

  // START at every half reference period from 0 to 4 after BUSY rose, with new trim words: the
  // request is received, the conversion restarts with the new words, and its result (the only
  // DONE) is checked with them (design review H2). The die: 140 kHz; two words with a DONE.
  task automatic case_start_after_busy();
    int  tpa, tma, tpb, tmb, n_done0;
    real e;
    set_die(1, 27.0, 1.8, 140.0e3);
    tpa = 0;
    tma = find_tm(0, 140.0e3, 15.0, 1'b0);
    tpb = 2;
    tmb = find_tm(2, 140.0e3, 15.0, 1'b0);
    check(tma >= 0 && tmb >= 0, "restart", "no two trim words with a DONE at 140 kHz");
    if (tma < 0 || tmb < 0) return;
    worst_e = 0.0;
    for (int k = 0; k <= 8; k++) begin
      en = 1'b0;
      trim_p = 2'(tpa);
      trim_m = 4'(tma);
      #(T_REF * (1.0 + urand()));
      en = 1'b1;
      #(T_REF * (36.0 + urand()));
      n_take  = 0;
      n_rcpt  = 0;
      n_done0 = n_done_mon;
      raise_start(T_REF * 10.0);
      #(k * T_REF / 2.0 + 2.0);               // START low 2 ns at the least
      trim_p = 2'(tpb);
      trim_m = 4'(tmb);
      start = 1'b1;
      #(T_REF * 0.3);
      start = 1'b0;
      wait_end(2.2e9);
      check(n_rcpt == 2 && n_done_mon - n_done0 == 1, "restart",
            $sformatf("START %0d half periods after BUSY: %0d receipts, %0d DONEs (2 and 1 expected)",
                      k, n_rcpt, n_done_mon - n_done0));
      check_result("restart", tpb, tmb, e);
    end
    summary("restart", 9);
  endtask

  // EN low at every half reference period from 0 to 4 after START rose: no conversion follows,
  // neither before EN falls nor after it rises again (START is low by then) (design review H2).
  task automatic case_en_after_start();
    int n_done0;
    set_die(1, 27.0, 1.8, 140.0e3);
    for (int k = 0; k <= 8; k++) begin
      en = 1'b0;
      trim_p = 2'd0;
      trim_m = 4'(find_tm(0, 140.0e3, 15.0, 1'b0));
      #(T_REF * (1.0 + urand()));
      en = 1'b1;
      #(T_REF * (36.0 + urand()));
      n_done0 = n_done_mon;
      start = 1'b1;
      #(k * T_REF / 2.0 + 1.0);
      en = 1'b0;
      #(T_REF);
      start = 1'b0;
      #(T_REF * 2.0);
      n_take = 0;
      n_rcpt = 0;
      en = 1'b1;
      wait_ref_edges(60);
      check(n_take == 0 && n_rcpt == 0 && busy === 1'b0 && done === 1'b0 && n_done_mon == n_done0, "enlow",
            $sformatf("EN low %0d half periods after START: %0d receipts and %0d takes after EN rose again, BUSY %b DONE %b, %0d DONEs",
                      k, n_rcpt, n_take, busy, done, n_done_mon - n_done0));
    end
  endtask

  // The slowest healthy die (8 kHz at P = 8: the prescaled cycle is 32 reference cycles) never
  // trips a watchdog, at M = 8 to 1536; the fastest (3 MHz at P = 1) neither. The watchdogs'
  // largest counts are printed against their limits.
  task automatic case_slow_fast();
    int  tms [0:3] = '{0, 5, 10, 15};
    int  tm, n_done;
    for (int side = 0; side < 2; side++) begin
      worst_e = 0.0;
      n_done  = 0;
      owd_max = 0;
      rwd_max = 0;
      for (int i = 0; i < 4; i++) begin
        if (side == 0) set_die(0, 0.0, 1.6, F_MIN);
        else           set_die(2, 70.0, 2.0, F_MAX);
        // the trim word nearest tms[i] with a certain outcome
        tm = tms[i];
        for (int d = 0; d < 16 && outcome(3 * (1 - side), tm, die_hz()) < 0; d++)
          tm = (tms[i] + ((d & 1) ? -(d + 1) / 2 : (d + 2) / 2) + 16) % 16;
        convert(3 * (1 - side), tm, i & 1);
        check_as_table(side ? "fast" : "slow", 3 * (1 - side), tm);
        n_done += (done === 1'b1);
      end
      check(owd_max < OWD_LIM - 1, side ? "fast" : "slow",
            $sformatf("the oscillator watchdog reached %0d of %0d", owd_max, OWD_LIM));
      check(rwd_max < RWD_P * ((side == 0) ? 8 : 1) - 1, side ? "fast" : "slow",
            $sformatf("the reference watchdog reached %0d of %0d", rwd_max, RWD_P * ((side == 0) ? 8 : 1)));
      $display("%s     %s: %0d of 4 conversions DONE, the rest the table's ERR; largest oscillator-watchdog count %0d of %0d reference cycles, reference-watchdog count %0d of %0d OSC edges",
               side ? "fast" : "slow", side ? "3 MHz at P = 1" : "8 kHz at P = 8", n_done, owd_max, OWD_LIM,
               rwd_max, RWD_P * ((side == 0) ? 8 : 1));
      summary(side ? "fast" : "slow", 4);
    end
  endtask

  initial begin
    #(T_REF * 1.3);
    rst_n = 1'b1;
    if ($test$plusargs("handover")) begin
      // Built with the test table tb/lut_handover (its header says why): random and near-1
      // ratios, and the window's hand-over to reference edges must have run.
      n_conv = 0; case_rand(24);
      n_conv = 0; case_near(24, 1.0);
      check(n_handed > 0, "handover", "no result came from the window of the clock that the entry did not name");
      // the slowest and fastest dies through whole conversions, where the product table may
      // give them no entry (its rows per TRIM_P follow the dies each class serves)
      n_conv = 0; case_slow_fast();
      $display("checks = %0d", n_checks);
      $display("failures = %0d", n_fail);
      $finish;
    end
    n_conv = 0; case_trim();
    n_conv = 0; case_rand(180);
    n_conv = 0; case_near(24, 3.0);
    n_conv = 0; case_calibration();
    n_conv = 0; case_f4();
    n_conv = 0; case_trim_running();
    n_conv = 0; case_start();
    n_conv = 0; case_k_small();
    n_conv = 0; case_watchdogs();
    n_conv = 0; case_slow_fast();
    n_conv = 0; case_start_after_busy();
    case_en_after_start();
    check(class_words(), "stop", "no +trim_p_C / +trim_m_C for the classes' words: the stop cases cannot run");
    if (class_words()) case_stops(30, 12, 24);
    $display("stop_cases = %0d", n_stop_cases);
    $display("done_after_stop = %0d", n_done_after_stop);
    $display("done_monitored = %0d", n_done_mon);
    $display("checks = %0d", n_checks);
    $display("failures = %0d", n_fail);
    $finish;
  end

endmodule
