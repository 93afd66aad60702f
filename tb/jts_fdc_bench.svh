// jts_fdc_bench.svh: what the converter's two benches share (tb/jts_fdc_tb.sv, the self-checking
// bench; tb/jts_fdc_reset_tb.sv, the reset test): the converter around the oscillator's real-number
// model and a 32.768 kHz reference, the counted checks, the edge logs and the converter's events,
// driving, and one conversion's checks (task check_result). Included inside each bench's module.
//
// One conversion's checks (check_result). The bench logs the time of every rising edge of OSC, of
// the prescaled clock OSC / P (the converter's clk_p) and of CLK_REF from each take (the edge that
// opens the converter's window gate win_r: r0), and takes the two windows' edges from the
// converter's own gates: W_r = (r0, r_end] from win_r's rise and fall, W_o = (A, B] from win_o's
// (the oscillator side's copy of win_r, through its two flops, or closed by itself); the
// estimation is the first M prescaled cycles of W_o, to the edge E where the converter flags it.
//   - the estimation has exactly M prescaled periods; the converter's K (its count when it saw the
//     flag) equals the reference edges in (A, E] (an edge at the very time of a window edge may
//     fall either way), and the entry it used equals jts_fdc_lut(TRIM_P, TRIM_M, p, b) of that K
//     (design review F4), with K >= M + 2 deciding whether the oscillator closes W_o itself;
//   - N_OSC equals the prescaled periods of W_o; unless W_o closed itself, N_OSC also equals the
//     prescaled edges in W_r (to the tie), and the result is W_r's pair (N_REF = the reference
//     periods of W_r) when that count is at most N_OSC, else W_o's (N_REF = the reference edges
//     in W_o, to the tie);
//   - the entry's counter reached its stop count, and ended the window there (or on the first
//     edge that could, when the stop count was already behind);
//   - the true ratio r = f_OSC / (P f_REF) from OSC's and CLK_REF's edge times inside the result's
//     window: N_fast |(N_OSC / N_REF) / r - 1| < 1 with N_fast = max(N_OSC, N_REF) (design
//     review R5; the specification's conversion figure), and the window's own clock is the slower
//     (its true frequency the lower, or N_OSC = N_REF).
// A monitor checks every DONE: N_OSC and N_REF last changed at least one reference period before
// DONE rose, and did not change while DONE was high (design review H3).
// The benches do not depend on the table's stop counts: they read every entry from jts_fdc_lut
// itself (this file includes the table) and pick frequencies whose entries are valid.

  `include "jts_fdc_lut.svh"

  localparam real F_REF = 32768.0;
  localparam real T_REF = 1.0e9 / F_REF;          // ns
  localparam int  L_OSC = 0, L_CLKP = 1, L_REF = 2;
  localparam int  LOG_N = 1 << 17;
  localparam int  OWD_LIM = 9;                    // the converter's watchdogs (rtl/jts_fdc.sv):
  localparam int  RWD_P   = 256;                  // reference edges in a row without an OSC
                                                  // edge; prescaled cycles without a reference edge
  localparam real F_MIN = 8.0e3, F_MAX = 3.0e6;   // the oscillator's range (architecture)

  // ---------------------------------------------------------------------------------------
  // The converter, the model and the reference
  // ---------------------------------------------------------------------------------------
  logic        clk_ref = 1'b0, rst_n = 1'b0, en = 1'b0, start = 1'b0;
  logic [1:0]  trim_p = '0;
  logic [3:0]  trim_m = '0;
  logic        hold, busy, done, err;
  logic [15:0] n_osc, n_ref;
  logic        osc_m, osc;
  int          osc_force = 0;                     // 0: the model; 1: OSC stuck low; 2: stuck high
  logic        ref_run = 1'b1;                    // 0: CLK_REF stops where it is

  int  m_corner = 1;
  real m_temp = 27.0, m_vdd = 1.8, m_scale = 1.0, m_phase = 0.0;

  jts_osc_model osc_i (
    .en, .hold, .corner(m_corner), .temp_c(m_temp), .vdd(m_vdd), .scale(m_scale),
    .phase(m_phase), .osc(osc_m)
  );

  assign osc = (osc_force == 0) ? osc_m : (osc_force == 2);

  jts_fdc dut (
    .clk_ref, .rst_n, .en, .start, .trim_p, .trim_m, .osc,
    .hold, .busy, .done, .err, .n_osc, .n_ref
  );

  always begin
    #(T_REF / 2.0);
    if (ref_run) clk_ref = ~clk_ref;
  end

  // ---------------------------------------------------------------------------------------
  // Checks, random numbers
  // ---------------------------------------------------------------------------------------
  int n_checks = 0, n_fail = 0;

  function automatic void check(input bit ok, input string cas, input string what);
    n_checks++;
    if (!ok) begin
      n_fail++;
      $display("FAIL %-8s %s", cas, what);
    end
  endfunction

  int seed = 20261221;

  function automatic real urand();              // [0, 1)
    return ($random(seed) & 32'h7fffffff) / 2147483648.0;
  endfunction

  function automatic real fmin(input real a, input real b); return (a < b) ? a : b; endfunction
  function automatic real fmax(input real a, input real b); return (a > b) ? a : b; endfunction
  function automatic real fabs(input real a);               return (a < 0.0) ? -a : a; endfunction

  // ---------------------------------------------------------------------------------------
  // The table's index, as the architecture defines it
  // ---------------------------------------------------------------------------------------
  function automatic int window_m(input int tm);  // M = {2, 3}[TRIM_M[0]] << (2 + TRIM_M[3:1])
    return ((tm & 1) ? 3 : 2) << (2 + (tm >> 1));
  endfunction

  // The entry for K reference cycles in the estimation window: index {TRIM_P, TRIM_M, p, b},
  // with p K's leading one and b the bit below it; K < 2: none.
  function automatic logic [JTS_LUT_W-1:0] entry_for(input int tp, input int tm, input int k);
    int p;
    logic b;
    if (k < 2) return '0;
    p = 0;
    for (int i = 1; i < 31; i++) if ((k >> i) & 1) p = i;
    if (p > 15) return '0;                           // beyond the reference counter: none
    b = (k >> (p - 1)) & 1;
    return jts_fdc_lut(2'(tp), 4'(tm), 4'(p), b);
  endfunction

  function automatic bit e_valid(input logic [JTS_LUT_W-1:0] e);  return e[JTS_LUT_W-1]; endfunction
  function automatic bit e_on_ref(input logic [JTS_LUT_W-1:0] e); return e[JTS_LUT_W-2]; endfunction
  function automatic int e_stop(input logic [JTS_LUT_W-1:0] e);   return e[JTS_LUT_STOP_W-1:0]; endfunction

  // ---------------------------------------------------------------------------------------
  // Edge logs, from each take of START
  // ---------------------------------------------------------------------------------------
  real tlog [0:3*LOG_N-1];
  int  nlog [0:2];
  int  log_lost = 0;

  task automatic log_edge(input int l);
    if (nlog[l] < LOG_N) begin
      tlog[l * LOG_N + nlog[l]] = $realtime;
      nlog[l]++;
    end else log_lost++;
  endtask

  always @(posedge osc)       log_edge(L_OSC);
  always @(posedge dut.clk_p) log_edge(L_CLKP);
  always @(posedge clk_ref)   log_edge(L_REF);

  function automatic real tl(input int l, input int i);
    return tlog[l * LOG_N + i];
  endfunction

  function automatic int first_at_or_after(input int l, input real t);   // least i, tl >= t
    int lo, hi, mid;
    lo = 0;
    hi = nlog[l];
    while (lo < hi) begin
      mid = (lo + hi) / 2;
      if (tl(l, mid) < t) lo = mid + 1; else hi = mid;
    end
    return lo;
  endfunction

  function automatic int first_after(input int l, input real t);         // least i, tl > t
    int lo, hi, mid;
    lo = 0;
    hi = nlog[l];
    while (lo < hi) begin
      mid = (lo + hi) / 2;
      if (tl(l, mid) <= t) lo = mid + 1; else hi = mid;
    end
    return lo;
  endfunction

  // Edges of log l strictly inside (t_a, t_b), and inside [t_a, t_b].
  function automatic int count_open(input int l, input real t_a, input real t_b);
    return first_at_or_after(l, t_b) - first_after(l, t_a);
  endfunction

  function automatic int count_closed(input int l, input real t_a, input real t_b);
    return first_after(l, t_b) - first_at_or_after(l, t_a);
  endfunction

  // Frequency of log l from its edges inside [t_a, t_b] (Hz); 0 with fewer than two edges.
  function automatic real freq_in(input int l, input real t_a, input real t_b);
    int i0, i1;
    i0 = first_at_or_after(l, t_a);
    i1 = first_after(l, t_b) - 1;
    if (i1 <= i0) return 0.0;
    return (i1 - i0) * 1.0e9 / (tl(l, i1) - tl(l, i0));
  endfunction

  // ---------------------------------------------------------------------------------------
  // The converter's events, from each take
  // ---------------------------------------------------------------------------------------
  int   n_take = 0;                   // takes since the bench last cleared it
  int   n_rcpt = 0;                   // receipts of a START since the bench last cleared it
  real  t_en, t_take, t_start;
  real  t_rend, t_a, t_b, t_e, t_dec, t_go;
  int   n_dec;
  logic [15:0] dec_k;
  logic [JTS_LUT_W-1:0] dec_lut;
  bit   dec_sure, got_lut, self_closed;
  int   ref_since_en = 0, hold_edge = -1, take_edge = -1, rcpt_edge = -1;
  int   owd_max = 0, rwd_max = 0;     // the watchdogs' largest counts during conversions

  always @(posedge en) begin
    ref_since_en = 0;
    hold_edge    = -1;
    take_edge    = -1;
    rcpt_edge    = -1;
  end

  always @(posedge clk_ref) begin     // pre-edge values of the converter's flops
    ref_since_en++;
    if (dut.st == dut.S_RUN && !dut.dec_q && dut.es_s[1] === 1'b1) begin
      dec_k = dut.cnt_r;              // K, read as the converter reads it
      t_dec = $realtime;
      n_dec++;
    end
    if (dut.dec_q === 1'b1 && !got_lut) begin
      dec_lut  = dut.lut;             // the entry, settled one edge after the decision
      dec_sure = dut.sure_q;
      got_lut  = 1'b1;
    end
    if (dut.new_req === 1'b1) begin
      n_rcpt++;
      rcpt_edge = ref_since_en;
    end
    if (dut.busy_q === 1'b1 && dut.owd_q > owd_max) owd_max = dut.owd_q;
  end

  always @(posedge osc)
    if (dut.wrst_q[1] === 1'b1 && dut.rwd_q > rwd_max) rwd_max = dut.rwd_q;

  always @(posedge hold) hold_edge = ref_since_en;

  always @(posedge dut.win_r) begin   // the take (r0): the logs start from here
    nlog[L_OSC]  = 0;
    nlog[L_CLKP] = 0;
    nlog[L_REF]  = 0;
    log_lost     = 0;
    t_take       = $realtime;
    t_rend       = -1.0;
    t_a          = -1.0;
    t_b          = -1.0;
    t_e          = -1.0;
    t_go         = -1.0;
    n_dec        = 0;
    got_lut      = 1'b0;
    take_edge    = ref_since_en;
    n_take++;
  end

  always @(negedge dut.win_r) t_rend = $realtime;
  always @(posedge dut.win_o) t_a    = $realtime;
  always @(negedge dut.win_o) t_b    = $realtime;
  always @(posedge dut.est_o) t_e    = $realtime;
  always @(posedge dut.clk_p)
    if (dut.go_s[1] === 1'b1 && t_go < 0.0) t_go = $realtime;

  // DONE against N (design review H3): N last changed at least one reference period before DONE
  // rose, and holds while DONE is high. Counted in the bench's checks.
  real t_nchg = 0.0;
  int  n_done_mon = 0;
  always @(n_osc or n_ref) begin
    if (done === 1'b1)
      check(1'b0, "monitor", $sformatf("N changed while DONE is high (N_OSC %0d N_REF %0d)", n_osc, n_ref));
    t_nchg = $realtime;
  end
  always @(posedge done) begin
    n_done_mon++;
    check($realtime - t_nchg >= 0.99 * T_REF, "monitor",
          $sformatf("DONE rose %.1f ns after N last changed (one reference period: %.1f ns)",
                    $realtime - t_nchg, T_REF));
  end

  // ---------------------------------------------------------------------------------------
  // Driving
  // ---------------------------------------------------------------------------------------
  // The die: the model's corner, temperature and supply; f_hz > 0 sets scale so that the
  // model's f is f_hz, else scale 1 (the corner's nominal die).
  task automatic set_die(input int corner, input real temp_c, input real vdd, input real f_hz);
    m_corner = corner;
    m_temp   = temp_c;
    m_vdd    = vdd;
    m_scale  = (f_hz > 0.0) ? f_hz / osc_i.freq_hz(corner, temp_c, vdd) : 1.0;
    m_phase  = urand();
  endtask

  function automatic real die_hz();
    return osc_i.freq_hz(m_corner, m_temp, m_vdd) * m_scale;
  endfunction

  // After START rises (1 ps on: its time step settled, so a rising START has cleared ERR).
  task automatic wait_busy_or_err(input real tmax_ns);
    #0.001;
    fork
      wait (busy === 1'b1 || err === 1'b1);
      #(tmax_ns);
    join_any
    disable fork;
  endtask

  task automatic wait_end(input real tmax_ns);
    fork
      wait ((done === 1'b1 || err === 1'b1) && busy !== 1'b1);
      #(tmax_ns);
    join_any
    disable fork;
  endtask

  task automatic wait_busy(input real tmax_ns);
    fork
      wait (busy === 1'b1);
      #(tmax_ns);
    join_any
    disable fork;
  endtask

  // Firmware's request: raise START, hold it until BUSY rises (at most tmax_ns), lower it.
  task automatic raise_start(input real tmax_ns);
    start = 1'b1;
    wait_busy(tmax_ns);
    start = 1'b0;
  endtask

  task automatic wait_ref_edges(input int n);
    repeat (n) @(posedge clk_ref);
  endtask

  // Power down, set the die and trim word, EN at a random reference phase; START raised off the
  // reference's edges during the wake (st_mode 0) or after it (1), held until BUSY or ERR rises;
  // then wait for the end (the converter's own limit is 2 s).
  task automatic convert(input int tp, input int tm, input int st_mode);
    en     = 1'b0;
    start  = 1'b0;
    trim_p = 2'(tp);
    trim_m = 4'(tm);
    #(T_REF * (1.0 + urand()));
    en     = 1'b1;
    t_en   = $realtime;
    if (st_mode == 0) #(T_REF * (0.3 + 25.0 * urand()));
    else              #(T_REF * (36.0 + 10.0 * urand()));
    start   = 1'b1;
    t_start = $realtime;
    wait_busy_or_err(T_REF * 60.0);
    start = 1'b0;
    wait_end(2.2e9);
  endtask

  // ---------------------------------------------------------------------------------------
  // One conversion's checks (see the header); returns N_fast |error| in counts, or -1.
  // ---------------------------------------------------------------------------------------
  real worst_e;                       // per case: the largest error in counts
  int  n_conv;
  int  n_to_ref = 0, n_to_osc = 0;     // results from W_r's pair and from W_o's
  int  n_handed = 0;                   // results whose window's clock is not the entry's named one
  bit  counts_only = 1'b0;             // 1: no ratio check (OSC paused inside the window, so its
                                       // frequency there has no single value); the counts still
                                       // checked against the edges

  function automatic string conv_id(input int tp, input int tm);
    return $sformatf("f %.1f Hz P %0d M %0d (TRIM_P %0d TRIM_M %0d) N_OSC %0d N_REF %0d",
                     die_hz(), 1 << tp, window_m(tm), tp, tm, n_osc, n_ref);
  endfunction

  // Edges of log l in (t_a, t_b].
  function automatic int count_in(input int l, input real t_lo, input real t_hi);
    return first_after(l, t_hi) - first_after(l, t_lo);
  endfunction

  // The estimation window and the entry the converter used (for a conversion that ended in DONE
  // or in the table's ERR): ok = 0 when the estimation could not be found.
  task automatic check_entry(input string cas, input int tp, input int tm,
                             output logic [JTS_LUT_W-1:0] want, output bit ok);
    int  M, k_lo, k_hi;
    string id;
    M    = window_m(tm);
    id   = conv_id(tp, tm);
    want = '0;
    check(log_lost == 0, cas, $sformatf("edge log full: %s", id));
    ok = (n_dec == 1 && t_a >= 0.0 && t_e > t_a);
    check(ok && count_in(L_CLKP, t_a, t_e) == M, cas,
          $sformatf("estimation window is not the first M prescaled cycles of W_o: %s", id));
    if (!ok) return;
    k_lo = count_open(L_REF, t_a, t_e);
    k_hi = count_closed(L_REF, t_a, t_e);
    check(dec_k >= k_lo && dec_k <= k_hi, cas,
          $sformatf("K %0d, reference edges in the estimation window %0d..%0d: %s", dec_k, k_lo, k_hi, id));
    want = entry_for(tp, tm, dec_k);
    if (dec_k < 2) begin              // K < 2: ERR at the decision, no entry read
      check(!got_lut && err === 1'b1, cas, $sformatf("K %0d < 2 without ERR at the decision: %s", dec_k, id));
      return;
    end
    check(got_lut, cas, $sformatf("no decision after the estimation (K %0d): %s", dec_k, id));
    if (!got_lut) begin
      ok = 1'b0;
      return;
    end
    check(dec_lut === want && dut.trim_p_q == 2'(tp) && dut.trim_m_q == 4'(tm), cas,
          $sformatf("entry used %h (TRIM_P %0d TRIM_M %0d), jts_fdc_lut gives %h for K %0d: %s",
                    dec_lut, dut.trim_p_q, dut.trim_m_q, want, dec_k, id));
    check(dec_sure == (dec_k >= M + 2), cas,
          $sformatf("K %0d, M %0d: the oscillator %s as surely the slower: %s", dec_k, M,
                    dec_sure ? "taken" : "not taken", id));
  endtask

  task automatic check_result(input string cas, input int tp, input int tm, output real e_out);
    int  P, M, stop, o_ref, lo, hi, n_fast;
    real w_a, w_b, f_o, f_r, r_true, e;
    logic [JTS_LUT_W-1:0] want;
    bit  ok, ref_pair;
    string id;
    P     = 1 << tp;
    M     = window_m(tm);
    e_out = -1.0;
    n_conv++;
    id    = conv_id(tp, tm);
    check(done === 1'b1 && err === 1'b0 && busy === 1'b0, cas,
          $sformatf("no DONE (DONE %b ERR %b BUSY %b): %s", done, err, busy, id));
    if (!(done === 1'b1 && err === 1'b0)) return;
    self_closed = dut.closed_o;       // held from the close to the next receipt
    check_entry(cas, tp, tm, want, ok);
    if (!ok) return;
    check(e_valid(want), cas, $sformatf("DONE from an invalid entry (K %0d): %s", dec_k, id));
    stop = e_stop(want);
    check(t_b > t_a && (self_closed || t_rend > t_take), cas, $sformatf("a window did not close: %s", id));
    if (!(t_b > t_a && (self_closed || t_rend > t_take))) return;
    // W_o: N_OSC is its prescaled periods.
    check(n_osc == count_in(L_CLKP, t_a, t_b), cas,
          $sformatf("N_OSC %0d, prescaled periods of W_o %0d: %s", n_osc, count_in(L_CLKP, t_a, t_b), id));
    ref_pair = 1'b0;
    if (self_closed) begin
      check(dec_sure && !e_on_ref(want), cas, $sformatf("W_o closed itself, the entry on %s, sure %b: %s",
                                                     e_on_ref(want) ? "ref" : "osc", dec_sure, id));
      check(n_osc == stop || (t_go >= 0.0 && t_b == t_go), cas,
            $sformatf("W_o closed at %0d prescaled cycles, not at the stop count %0d nor on the first edge that saw it: %s",
                      n_osc, stop, id));
    end else begin
      o_ref = count_in(L_REF, t_take, t_rend);
      lo = count_open(L_CLKP, t_take, t_rend);
      hi = count_closed(L_CLKP, t_take, t_rend);
      check(n_osc >= lo && n_osc <= hi, cas,
            $sformatf("N_OSC %0d, prescaled edges in W_r %0d..%0d: %s", n_osc, lo, hi, id));
      ref_pair = (o_ref <= n_osc);
      if (e_on_ref(want))
        check(o_ref == stop || (o_ref > stop && t_rend - t_dec <= 1.5 * T_REF), cas,
              $sformatf("W_r has %0d reference periods, the entry's stop count %0d: %s", o_ref, stop, id));
      else
        check(n_osc >= stop, cas, $sformatf("the oscillator's count %0d stopped short of %0d: %s", n_osc, stop, id));
      if (ref_pair)
        check(n_ref == o_ref, cas, $sformatf("N_REF %0d, reference periods of W_r %0d (its pair): %s", n_ref, o_ref, id));
    end
    if (ref_pair) begin
      w_a = t_take;
      w_b = t_rend;
    end else begin
      w_a = t_a;
      w_b = t_b;
      lo = count_open(L_REF, t_a, t_b);
      hi = count_closed(L_REF, t_a, t_b);
      check(n_ref >= lo && n_ref <= hi, cas,
            $sformatf("N_REF %0d, reference edges in W_o %0d..%0d (its pair): %s", n_ref, lo, hi, id));
    end
    if (ref_pair) n_to_ref++; else n_to_osc++;
    if (!self_closed && ref_pair != e_on_ref(want)) n_handed++;
    if (counts_only) return;
    // The true ratio inside the result's window.
    f_o = freq_in(L_OSC, w_a, w_b);
    f_r = freq_in(L_REF, w_a, w_b);
    check(f_o > 0.0 && f_r > 0.0 && n_ref > 0, cas, $sformatf("window too short to measure: %s", id));
    if (!(f_o > 0.0 && f_r > 0.0 && n_ref > 0)) return;
    r_true = f_o / (P * f_r);
    n_fast = (n_osc > n_ref) ? n_osc : n_ref;
    e      = n_fast * fabs((1.0 * n_osc / n_ref) / r_true - 1.0);
    e_out  = e;
    if (e > worst_e) worst_e = e;
    check(e < 1.0, cas, $sformatf("ratio error %.3f counts of the faster counter (r %.6f, W_%s's pair): %s",
                                  e, r_true, ref_pair ? "r" : "o", id));
    check(ref_pair ? (r_true >= 1.0 || n_osc == n_ref) : (r_true <= 1.0 || n_osc == n_ref), cas,
          $sformatf("the result's window is on the faster clock's edges (W_%s, r %.6f): %s",
                    ref_pair ? "r" : "o", r_true, id));
  endtask

  task automatic check_err(input string cas, input string what);
    check(err === 1'b1 && done === 1'b0 && busy === 1'b0, cas,
          $sformatf("%s: ERR expected, DONE %b ERR %b BUSY %b, f %.1f Hz", what, done, err, busy, die_hz()));
  endtask

  // ERR from the table: the entry the converter used is jts_fdc_lut's, and invalid.
  task automatic check_table_err(input string cas, input int tp, input int tm);
    logic [JTS_LUT_W-1:0] want;
    bit ok;
    check_err(cas, $sformatf("an invalid entry (%s)", conv_id(tp, tm)));
    check_entry(cas, tp, tm, want, ok);
    check(!ok || !e_valid(want), cas, $sformatf("ERR from a valid entry (K %0d): %s", dec_k, conv_id(tp, tm)));
  endtask

  // What the table makes of the die's frequency with this trim word: 1 DONE (the entries for
  // K - 2 .. K + 2 all valid, K = M P f_REF / f), 0 ERR (all invalid), -1 either.
  function automatic int outcome(input int tp, input int tm, input real f_hz);
    int k, n_valid;
    k = $rtoi(window_m(tm) * (1 << tp) * F_REF / f_hz + 0.5);
    n_valid = 0;
    for (int d = -2; d <= 2; d++) n_valid += e_valid(entry_for(tp, tm, k + d));
    return (n_valid == 5) ? 1 : (n_valid == 0) ? 0 : -1;
  endfunction

  // The estimation and measured windows' length at the nominal K, in ms (valid entries only).
  function automatic real est_ms(input int tp, input int tm, input real f_hz);
    real r;
    logic [JTS_LUT_W-1:0] e;
    r = f_hz / ((1 << tp) * F_REF);
    e = entry_for(tp, tm, $rtoi(window_m(tm) / r + 0.5));
    return 1.0e3 * (window_m(tm) / (r * F_REF)
                    + (e_on_ref(e) ? e_stop(e) / F_REF : e_stop(e) / (r * F_REF)));
  endfunction

  // The trim word TRIM_M that gives TRIM_P a DONE at f_hz in the shortest time under t_max_ms,
  // or (want_err) an ERR from the table; -1 when there is none.
  function automatic int find_tm(input int tp, input real f_hz, input real t_max_ms, input bit want_err);
    int  best;
    real t, t_best;
    best   = -1;
    t_best = t_max_ms;
    for (int tm = 0; tm < 16; tm++)
      if (want_err) begin
        if (best < 0 && outcome(tp, tm, f_hz) == 0) best = tm;
      end else if (outcome(tp, tm, f_hz) == 1) begin
        t = est_ms(tp, tm, f_hz);
        if (t <= t_best) begin
          best   = tm;
          t_best = t;
        end
      end
    return best;
  endfunction

  // The checks of a conversion by what the table makes of it (outcome).
  task automatic check_as_table(input string cas, input int tp, input int tm);
    int  o;
    real e;
    o = outcome(tp, tm, die_hz());
    check(o >= 0, cas, $sformatf("the table gives no certain outcome: %s", conv_id(tp, tm)));
    if (o == 1) check_result(cas, tp, tm, e);
    else if (o == 0) check_table_err(cas, tp, tm);
  endtask

  // A ratio r = f_OSC / (P f_REF) for the trim word on one side of 1 (side 0: r < 1, 1: r > 1,
  // 2: either), with f_OSC in 8 kHz .. 3 MHz, that the table ends in DONE (outcome 1) within
  // t_max_ms; 0 when none of 400 draws qualifies.
  function automatic real pick_ratio(input int tp, input int tm, input int side, input real t_max_ms);
    real lo, hi, r, f;
    lo = F_MIN / ((1 << tp) * F_REF);
    hi = F_MAX / ((1 << tp) * F_REF);
    if (side == 0) hi = fmin(hi, 1.0);
    if (side == 1) lo = fmax(lo, 1.0);
    if (lo >= hi) return 0.0;
    repeat (400) begin
      r = lo * $pow(hi / lo, urand());
      f = r * (1 << tp) * F_REF;
      if (outcome(tp, tm, f) == 1 && window_m(tm) / r >= 4.0 && est_ms(tp, tm, f) <= t_max_ms)
        return r;
    end
    return 0.0;
  endfunction
