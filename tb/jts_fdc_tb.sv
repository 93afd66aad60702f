// jts_fdc_tb: the converter's self-checking bench (rtl/jts_fdc.sv) around the oscillator's
// real-number model (jts_osc_model), in Icarus (the architecture, section "Converter"; the design
// review's R5, R6, F4, G2, G5 and the second review's cases 2 and 3).
//
//   iverilog -g2012 -I rtl -o build/fdc/jts_fdc_tb.vvp tb/jts_fdc_tb.sv rtl/jts_fdc.sv MODEL
//   vvp -n build/fdc/jts_fdc_tb.vvp
//
// Every check is counted; each failure is printed with its case and figures; the last two lines
// are `checks = N` and `failures = N`. Fixed seeds; no limit is a wall-clock time.
//
// What one conversion's checks are (task check_result). The bench logs the time of every rising
// edge of OSC, of the prescaled clock OSC / P (the converter's clk_p) and of CLK_REF from the
// take of START on, and finds the measured window's two edges from the converter's own events:
// the window on oscillator edges runs from the prescaled edge two before the one that opened
// the oscillator side to the prescaled edge two before the one that ended it (the reference
// count is sampled through two flops on OSC / P); the window on reference edges runs from the
// reference edge two before the one that opened the reference side to the reference edge two
// before the one that ended it (the oscillator count is sampled through two flops on CLK_REF).
//   - the window's own count (N_OSC or N_REF) equals the number of its clock's periods between
//     those two edges, and the other count equals the number of the other clock's edges inside
//     the window (an edge at the very time of a window edge may fall either way);
//   - the true ratio r = f_OSC / (P f_REF) from OSC's and CLK_REF's edge times inside the
//     window: N_fast |(N_OSC / N_REF) / r - 1| < 1 with N_fast = max(N_OSC, N_REF) (design
//     review R5; the specification's conversion figure);
//   - the window's clock is the slower one: its true frequency is the lower, or N_OSC = N_REF
//     (the two clocks equal to within the window's one count); its two edges are that clock's
//     edges by the construction above, which the count checks confirm;
//   - the estimation window is the first M prescaled cycles, the converter's K equals the
//     reference edges inside it, and the entry the converter used equals jts_fdc_lut(TRIM_P, g,
//     h, b) from that K and the trim word (design review F4): its stop count, and its counter
//     ending the window first; that counter's count reaches the stop count.
// The bench does not depend on the table's stop counts: it reads every entry from
// jts_fdc_lut itself and picks frequencies whose entries are valid.
`timescale 1ns / 1ps

module jts_fdc_tb;

  `include "jts_fdc_lut.svh"

  localparam real F_REF = 32768.0;
  localparam real T_REF = 1.0e9 / F_REF;          // ns
  localparam int  L_OSC = 0, L_CLKP = 1, L_REF = 2;
  localparam int  LOG_N = 1 << 17;
  localparam logic [2:0] O_EST = 3'd1;            // the converter's estimation state
  localparam int  OWD_REF = 64;                   // the converter's watchdogs (rtl/jts_fdc.sv)
  localparam int  RWD_P   = 256;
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

  // The entry for K reference cycles in the estimation window: index {TRIM_P, g, h, b}, with p
  // K's leading one, b the bit below it, g = p - 3 - TRIM_M[3:1], h = TRIM_M[0]; K < 2: none.
  function automatic logic [JTS_LUT_W-1:0] entry_for(input int tp, input int tm, input int k);
    int p;
    logic signed [6:0] g;
    logic b;
    if (k < 2) return '0;
    p = 0;
    for (int i = 1; i < 31; i++) if ((k >> i) & 1) p = i;
    b = (k >> (p - 1)) & 1;
    g = 7'(p - 3 - (tm >> 1));
    return jts_fdc_lut(2'(tp), g, 1'(tm & 1), b);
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
  real  t_en, t_take, t_start;
  int   j_open, j_oend, j_rq, i_rs, i_end, n_dec;
  bit   end_osc;
  real  t_dec;
  logic [15:0] dec_k;
  logic [JTS_LUT_W-1:0] dec_lut;
  logic [1:0]  dec_tp;
  logic [JTS_LUT_STOP_W-1:0] pre_stop, stop_used;
  bit   pre_odone;
  int   ref_since_en = 0, hold_edge = -1, take_edge = -1;
  int   owd_max = 0, rwd_max = 0;     // the watchdogs' largest counts during conversions

  always @(posedge en) begin
    ref_since_en = 0;
    hold_edge    = -1;
    take_edge    = -1;
  end

  always @(posedge clk_ref) begin     // pre-edge values of the converter's flops
    ref_since_en++;
    pre_stop  = dut.stop_q;
    pre_odone = dut.odone_s[1];
    if (dut.busy_q === 1'b1 && dut.owd_q > owd_max) owd_max = dut.owd_q;
  end

  always @(posedge osc)
    if (dut.wrst_q[1] === 1'b1 && dut.rwd_q > rwd_max) rwd_max = dut.rwd_q;

  always @(posedge hold) hold_edge = ref_since_en;

  always @(posedge dut.busy_q) begin  // the take: the logs start from here
    nlog[L_OSC]  = 0;
    nlog[L_CLKP] = 0;
    nlog[L_REF]  = 0;
    log_lost     = 0;
    j_open       = -1;
    j_oend       = -1;
    j_rq         = -1;
    i_rs         = -1;
    i_end        = -1;
    n_dec        = 0;
    t_take       = $realtime;
    take_edge    = ref_since_en;
    n_take++;
  end

  int   n_to_ref = 0, n_to_osc = 0;   // windows handed to the other clock (the entry's counter
                                     // had counted more than the other)
  always @(posedge dut.asap_o) n_to_ref++;
  always @(posedge dut.oend_q) n_to_osc++;

  always @(posedge dut.started_o) j_open = nlog[L_CLKP] - 1;
  always @(posedge dut.odone_o)   j_oend = nlog[L_CLKP] - 1;
  always @(posedge dut.refreq_o)  j_rq   = nlog[L_CLKP] - 1;
  always @(posedge dut.r_started) i_rs   = nlog[L_REF] - 1;

  always @(posedge dut.clk_p)         // the estimation's last edge: pre-edge values
    if (dut.orst_n === 1'b1 && dut.ostate == O_EST && dut.cnt_o_nx == dut.m_len) begin
      dec_k   = dut.k;
      dec_lut = dut.lut;
      dec_tp  = dut.trim_p_q;
      t_dec   = $realtime;
      n_dec++;
    end

  always @(posedge dut.done_q) begin
    i_end     = nlog[L_REF] - 1;
    end_osc   = pre_odone;
    stop_used = pre_stop;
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

  task automatic wait_busy_or_err(input real tmax_ns);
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

  task automatic check_result(input string cas, input int tp, input int tm, output real e_out);
    int  P, M, k_lo, k_hi, n_win, lo, hi, n_fast;
    real t_a, t_b, f_o, f_r, r_true, e;
    logic [JTS_LUT_W-1:0] want;
    bit  table_ref, slower_ok;
    string id;
    P     = 1 << tp;
    M     = window_m(tm);
    e_out = -1.0;
    n_conv++;
    id = $sformatf("f %.1f Hz P %0d M %0d (TRIM_P %0d TRIM_M %0d) N_OSC %0d N_REF %0d",
                   die_hz(), P, M, tp, tm, n_osc, n_ref);
    check(done === 1'b1 && err === 1'b0 && busy === 1'b0, cas,
          $sformatf("no DONE (DONE %b ERR %b BUSY %b): %s", done, err, busy, id));
    if (!(done === 1'b1 && err === 1'b0)) return;
    check(log_lost == 0, cas, $sformatf("edge log full: %s", id));
    // The estimation window and the entry the converter used.
    check(n_dec == 1 && j_open >= 2 && j_open + M < nlog[L_CLKP] && tl(L_CLKP, j_open + M) == t_dec,
          cas, $sformatf("estimation window is not the first M prescaled cycles: %s", id));
    if (!(n_dec == 1 && j_open >= 2 && j_open + M < nlog[L_CLKP])) return;
    t_a  = tl(L_CLKP, j_open - 2);
    t_b  = tl(L_CLKP, j_open + M - 2);
    k_lo = count_open(L_REF, t_a, t_b);
    k_hi = count_closed(L_REF, t_a, t_b);
    check(dec_k >= k_lo && dec_k <= k_hi, cas,
          $sformatf("K %0d, reference edges in the estimation window %0d..%0d: %s", dec_k, k_lo, k_hi, id));
    want = entry_for(tp, tm, dec_k);
    check(dec_lut === want && dec_tp == 2'(tp), cas,
          $sformatf("entry used %h (TRIM_P %0d), jts_fdc_lut gives %h for K %0d: %s",
                    dec_lut, dec_tp, want, dec_k, id));
    check(e_valid(want), cas, $sformatf("DONE from an invalid entry (K %0d): %s", dec_k, id));
    check(stop_used == JTS_LUT_STOP_W'(e_stop(want)), cas,
          $sformatf("stop count %0d, entry's %0d: %s", stop_used, e_stop(want), id));
    table_ref = e_on_ref(want);
    check(table_ref == (j_rq == j_open + M), cas,
          $sformatf("the entry's counter (%s) did not end the window first: %s",
                    table_ref ? "ref" : "osc", id));
    check(table_ref ? (n_ref >= e_stop(want)) : (n_osc >= e_stop(want)), cas,
          $sformatf("the entry's counter stopped short of %0d: %s", e_stop(want), id));
    // The measured window.
    if (end_osc) begin
      check(j_oend > j_open + 2 && j_oend < nlog[L_CLKP], cas, $sformatf("no oscillator-side end: %s", id));
      if (!(j_oend > j_open + 2 && j_oend < nlog[L_CLKP])) return;
      n_win = j_oend - j_open;
      t_a   = tl(L_CLKP, j_open - 2);
      t_b   = tl(L_CLKP, j_oend - 2);
      check(n_osc == n_win, cas, $sformatf("N_OSC %0d, prescaled periods in the window %0d: %s", n_osc, n_win, id));
      lo = count_open(L_REF, t_a, t_b);
      hi = count_closed(L_REF, t_a, t_b);
      check(n_ref >= lo && n_ref <= hi, cas,
            $sformatf("N_REF %0d, reference edges in the window %0d..%0d: %s", n_ref, lo, hi, id));
    end else begin
      check(i_rs >= 2 && i_end > i_rs, cas, $sformatf("no reference-side window: %s", id));
      if (!(i_rs >= 2 && i_end > i_rs)) return;
      n_win = i_end - i_rs;
      t_a   = tl(L_REF, i_rs - 2);
      t_b   = tl(L_REF, i_end - 2);
      check(n_ref == n_win, cas, $sformatf("N_REF %0d, reference periods in the window %0d: %s", n_ref, n_win, id));
      lo = count_open(L_CLKP, t_a, t_b);
      hi = count_closed(L_CLKP, t_a, t_b);
      check(n_osc >= lo && n_osc <= hi, cas,
            $sformatf("N_OSC %0d, prescaled edges in the window %0d..%0d: %s", n_osc, lo, hi, id));
    end
    // The true ratio inside the window.
    f_o = freq_in(L_OSC, t_a, t_b);
    f_r = freq_in(L_REF, t_a, t_b);
    check(f_o > 0.0 && f_r > 0.0 && n_ref > 0, cas, $sformatf("window too short to measure: %s", id));
    if (!(f_o > 0.0 && f_r > 0.0 && n_ref > 0)) return;
    r_true = f_o / (P * f_r);
    n_fast = (n_osc > n_ref) ? n_osc : n_ref;
    e      = n_fast * fabs((1.0 * n_osc / n_ref) / r_true - 1.0);
    e_out  = e;
    if (e > worst_e) worst_e = e;
    check(e < 1.0, cas, $sformatf("ratio error %.3f counts of the faster counter (r %.6f, window on %s): %s",
                                  e, r_true, end_osc ? "osc" : "ref", id));
    slower_ok = end_osc ? (r_true <= 1.0 || n_osc == n_ref) : (r_true >= 1.0 || n_osc == n_ref);
    check(slower_ok, cas, $sformatf("window on the faster clock's edges (%s, r %.6f): %s",
                                    end_osc ? "osc" : "ref", r_true, id));
  endtask

  task automatic check_err(input string cas, input string what);
    check(err === 1'b1 && done === 1'b0 && busy === 1'b0, cas,
          $sformatf("%s: ERR expected, DONE %b ERR %b BUSY %b, f %.1f Hz", what, done, err, busy, die_hz()));
  endtask

  // A ratio r = f_OSC / (P f_REF) for the trim word on one side of 1 (side 0: r < 1, 1: r > 1,
  // 2: either), with f_OSC in 8 kHz .. 3 MHz, whose entries for K - 2 .. K + 2 (K = M / r) are
  // valid and whose estimation and measured windows end within t_max_ms; 0 when none of 400
  // draws qualifies.
  function automatic real pick_ratio(input int tp, input int tm, input int side, input real t_max_ms);
    int  P, M, k;
    real lo, hi, r, t_ms;
    logic [JTS_LUT_W-1:0] e;
    bit  ok;
    P  = 1 << tp;
    M  = window_m(tm);
    lo = F_MIN / (P * F_REF);
    hi = F_MAX / (P * F_REF);
    if (side == 0) hi = fmin(hi, 1.0);
    if (side == 1) lo = fmax(lo, 1.0);
    if (lo >= hi) return 0.0;
    repeat (400) begin
      r  = lo * $pow(hi / lo, urand());
      k  = $rtoi(M / r + 0.5);
      ok = (k >= 4);
      for (int d = -2; d <= 2 && ok; d++) ok = e_valid(entry_for(tp, tm, k + d));
      if (ok) begin
        e    = entry_for(tp, tm, k);
        t_ms = 1.0e3 * (M / (r * F_REF)
                        + (e_on_ref(e) ? e_stop(e) / F_REF : e_stop(e) / (r * F_REF)));
        if (t_ms <= t_max_ms) return r;
      end
    end
    return 0.0;
  endfunction

  // ---------------------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------------------
  task automatic summary(input string cas, input int n);
    $display("%-8s %4d conversions, worst ratio error %.3f counts of the faster counter; windows handed over to reference edges %0d, to oscillator edges %0d",
             cas, n, worst_e, n_to_ref, n_to_osc);
    n_to_ref = 0;
    n_to_osc = 0;
  endtask

  // Every trim word once, on alternating sides of f_REF, then random trim words and ratios, then
  // ratios near 1 (K about M, where the estimate cannot tell the slower clock).
  task automatic case_ratio(input int n_rand, input int n_near);
    real r, e;
    int  tp, tm, n, side;
    worst_e = 0.0;
    n = 0;
    for (int w = 0; w < 64; w++) begin
      tp   = w >> 4;
      tm   = w & 15;
      side = w & 1;
      r    = pick_ratio(tp, tm, side, 40.0);
      if (r == 0.0) r = pick_ratio(tp, tm, 1 - side, 40.0);
      if (r == 0.0) begin
        // no frequency in range reaches a valid entry: the table's ERR is checked instead
        set_die(1, 27.0, 1.8, F_MIN);
        convert(tp, tm, 0);
        check_err("trim", $sformatf("TRIM_P %0d TRIM_M %0d: no valid entry at 8 kHz", tp, tm));
      end else begin
        set_die(1, 27.0, 1.8, r * (1 << tp) * F_REF);
        convert(tp, tm, w % 3 == 2);
        check_result("trim", tp, tm, e);
      end
      n++;
    end
    summary("trim", n);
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
    worst_e = 0.0;
    n = 0;
    while (n < n_near) begin
      tp = n % 4;
      tm = n % 6;                      // M = 8 .. 24: the widest band around K = M
      r  = 1.0 + (urand() - 0.5) * 6.0 / window_m(tm);
      if (r * (1 << tp) * F_REF >= F_MIN) begin
        set_die(1, 27.0, 1.8, r * (1 << tp) * F_REF);
        convert(tp, tm, 0);
        check_result("near1", tp, tm, e);
      end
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

  // TRIM_P = 0 and 3 at the same prescaled ratio select their own entries (design review F4):
  // check_result compares the entry used with jts_fdc_lut(TRIM_P, g, h, b) for each.
  task automatic case_f4();
    real r, e;
    int  tm;
    logic [JTS_LUT_W-1:0] e0, e3;
    worst_e = 0.0;
    for (int i = 0; i < 6; i++) begin
      tm = 2 + 2 * (i % 3);             // M = 16, 32, 64
      r  = 0.0;
      while (r == 0.0 || pick_ratio(0, tm, 2, 40.0) == 0.0) begin
        r = pick_ratio(3, tm, i & 1, 40.0);
        if (r * F_REF < F_MIN) r = 0.0;
      end
      e0 = entry_for(0, tm, $rtoi(window_m(tm) / r + 0.5));
      e3 = entry_for(3, tm, $rtoi(window_m(tm) / r + 0.5));
      set_die(1, 27.0, 1.8, r * F_REF);
      convert(0, tm, 0);
      check_result("f4", 0, tm, e);
      set_die(1, 27.0, 1.8, 8.0 * r * F_REF);
      convert(3, tm, 0);
      check_result("f4", 3, tm, e);
      $display("f4       r %.4f M %0d: entry at TRIM_P 0 %h, at TRIM_P 3 %h%s", r, window_m(tm), e0, e3,
               (e0 == e3) ? " (the table gives both classes the same entry here)" : "");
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
      tm = -1;
      for (int c = 0; c < 16 && tm < 0; c++) begin : find_m
        int k;
        bit ok;
        k  = $rtoi(window_m(c) / r + 0.5);
        ok = (k >= 4);
        for (int d = -2; d <= 2 && ok; d++) ok = e_valid(entry_for(tp, c, k + d));
        if (ok) tm = c;
      end
      check(tm >= 0, "trimrun", $sformatf("no TRIM_M gives valid entries at %.0f Hz, P %0d", f, 1 << tp));
      if (tm >= 0) begin
        #(T_REF * (0.5 + 3.0 * urand()));
        trim_p = 2'(tp);
        trim_m = 4'(tm);
        #(T_REF * (0.5 + 3.0 * urand()));
        start = 1'b1;
        wait_busy_or_err(T_REF * 10.0);
        start = 1'b0;
        #(T_REF * (2.0 + 5.0 * urand()));
        trim_p = trim_p + 2'd1;          // moved during the conversion: the latched word counts
        trim_m = trim_m ^ 4'b0101;
        wait_end(2.2e9);
        check_result("trimrun", tp, tm, e);
        n++;
      end
    end
    summary("trimrun", n);
  endtask

  // START (second review, case 3).
  task automatic case_start();
    real e, t0;
    int  k, takes;
    worst_e = 0.0;
    set_die(1, 27.0, 1.8, 140.0e3);
    // Raised during the wake, off the reference's edges: pending, taken at the wake's end (the
    // 34th reference edge after EN: 33 whole periods); HOLD rises on the 4th.
    for (int i = 0; i < 4; i++) begin
      convert(0, 4, 0);
      check(hold_edge == 4, "start", $sformatf("HOLD rose on reference edge %0d after EN, not the 4th", hold_edge));
      check(take_edge == 34, "start",
            $sformatf("START raised %.2f periods after EN was taken on edge %0d, not the 34th",
                      (t_start - t_en) / T_REF, take_edge));
      check_result("start", 0, 4, e);
    end
    // Raised just after and just before a reference edge, after the wake: taken on the third
    // reference edge after it (two synchroniser flops, then the take).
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
      check(busy === 1'b1 && take_edge - k >= 2 && take_edge - k <= 3, "start",
            $sformatf("START raised %s a reference edge: taken %0d edges later", i ? "1 ns before" : "1 ns after",
                      take_edge - k));
      start = 1'b0;
      wait_end(2.2e9);
      check_result("start", 0, 4, e);
    end
    // Held high for a whole conversion and 100 periods beyond: one conversion, DONE stays.
    en = 1'b0;
    #(T_REF * 1.5);
    n_take = 0;
    en = 1'b1;
    #(T_REF * 3.3);
    start = 1'b1;
    wait_end(2.2e9);
    check_result("start", 0, 4, e);
    wait_ref_edges(100);
    check(n_take == 1 && done === 1'b1 && busy === 1'b0, "start",
          $sformatf("START held high: %0d takes, DONE %b BUSY %b after 100 more periods", n_take, done, busy));
    // A rising START clears DONE at once.
    start = 1'b0;
    #(T_REF * 3.0);
    check(done === 1'b1, "start", "DONE fell with START");
    start = 1'b1;
    #0.001;
    check(done === 1'b0, "start", "DONE still high 1 ps after START rose");
    wait_busy_or_err(T_REF * 10.0);
    start = 1'b0;
    wait_end(2.2e9);
    check_result("start", 0, 4, e);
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
      check_result("start", 0, 4, e);
    end
    // Raised within the take's clear (1.5 periods after the take): not recorded, as the
    // converter's comment says; the conversion ends normally, with one take.
    en = 1'b0;
    #(T_REF * 1.5);
    n_take = 0;
    en = 1'b1;
    #(T_REF * 5.2);
    start = 1'b1;
    wait_busy_or_err(T_REF * 60.0);
    start = 1'b0;
    #(T_REF * 1.5);
    start = 1'b1;
    #3.0;
    start = 1'b0;
    wait_end(2.2e9);
    wait_ref_edges(8);
    check(n_take == 1 && busy === 1'b0, "start",
          $sformatf("START 1.5 periods after the take: %0d takes (comment: not recorded)", n_take));
    check_result("start", 0, 4, e);
    // Raised again mid-conversion: BUSY falls within three reference edges (abort), START is
    // taken again (restart), and the new conversion's result is correct.
    for (int i = 0; i < 3; i++) begin
      en = 1'b0;
      #(T_REF * 1.5);
      n_take = 0;
      en = 1'b1;
      #(T_REF * 5.2);
      start = 1'b1;
      wait_busy_or_err(T_REF * 60.0);
      start = 1'b0;
      #(T_REF * (5.0 + 20.0 * i + 3.0 * urand()));
      check(busy === 1'b1, "start", "conversion ended before the second START");
      k = ref_since_en;
      start = 1'b1;
      t0 = $realtime;
      fork
        wait (busy === 1'b0);
        #(T_REF * 6.0);
      join_any
      disable fork;
      check(busy === 1'b0 && ref_since_en - k <= 3 && done === 1'b0, "start",
            $sformatf("second START: BUSY %b after %0d edges (abort expected within 3), DONE %b",
                      busy, ref_since_en - k, done));
      wait_busy_or_err(T_REF * 10.0);
      check(n_take == 2 && busy === 1'b1 && ref_since_en - k <= 8, "start",
            $sformatf("second START: %0d takes, BUSY %b, %0d edges after it (restart expected)",
                      n_take, busy, ref_since_en - k));
      start = 1'b0;
      wait_end(2.2e9);
      check_result("start", 0, 4, e);
    end
    // A rising START clears ERR at once (ERR from K < 2).
    set_die(1, 27.0, 1.8, 1.0e6);
    convert(0, 0, 0);
    check_err("start", "K < 2 before the clear");
    start = 1'b1;
    #0.001;
    check(err === 1'b0, "start", "ERR still high 1 ps after START rose");
    wait_busy_or_err(T_REF * 10.0);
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

  // Watchdogs (design review R6, G2). OSC stuck low and high with START raised during the wake:
  // ERR within about 70 reference cycles of the take (64 without an OSC edge). OSC stopping
  // mid-conversion: ERR within about 70 cycles of its last edge. CLK_REF stopping after the take,
  // at four points: ERR and BUSY low within 256 P prescaled cycles (plus three OSC edges of
  // synchroniser) of the last reference edge; ERR stays high while it is missing, a START raised
  // then included; once the reference is back the pending START is taken and converts.
  task automatic case_watchdogs();
    int  n_ref_edges, n_osc_edges, P;
    real e, t_last;
    for (int s = 1; s <= 2; s++) begin
      osc_force = s;
      set_die(1, 27.0, 1.8, 140.0e3);
      convert(0, 4, 0);
      n_ref_edges = nlog[L_REF];
      check_err("wdog", $sformatf("OSC stuck %s", (s == 1) ? "low" : "high"));
      check(n_ref_edges >= OWD_REF && n_ref_edges <= 70, "wdog",
            $sformatf("OSC stuck %s: ERR %0d reference edges after the take", (s == 1) ? "low" : "high",
                      n_ref_edges));
      $display("wdog     OSC stuck %-4s: ERR on reference edge %0d after the take",
               (s == 1) ? "low" : "high", n_ref_edges);
      osc_force = 0;
    end
    for (int i = 0; i < 3; i++) begin
      set_die(1, 27.0, 1.8, 140.0e3);
      en = 1'b0;
      trim_p = 2'(i);
      trim_m = 4'd6;
      #(T_REF * 2.0);
      en = 1'b1;
      #(T_REF * 2.2);
      start = 1'b1;
      wait_busy_or_err(T_REF * 60.0);
      start = 1'b0;
      #(T_REF * (1.0 + 6.0 * i + urand()));
      osc_force = 1 + (i & 1);
      t_last = $realtime;
      wait_end(T_REF * 200.0);
      n_ref_edges = count_closed(L_REF, t_last, $realtime);
      check_err("wdog", "OSC stopped mid-conversion");
      check(n_ref_edges >= OWD_REF - 4 && n_ref_edges <= 70, "wdog",
            $sformatf("OSC stopped mid-conversion: ERR %0d reference edges after its last edge", n_ref_edges));
      osc_force = 0;
    end
    for (int i = 0; i < 4; i++) begin
      P = 1 << i;
      set_die(1, 27.0, 1.8, (i == 3) ? 3.0e6 : 400.0e3);
      en = 1'b0;
      trim_p = 2'(i);
      trim_m = 4'd10;
      #(T_REF * 2.0);
      en = 1'b1;
      #(T_REF * 2.2);
      start = 1'b1;
      wait_busy_or_err(T_REF * 60.0);
      start = 1'b0;
      // the take's own cycle, the estimation, the measured window
      #((i == 0) ? 5.0 : T_REF * (2.0 + 4.0 * i));
      ref_run = 1'b0;
      t_last  = tl(L_REF, nlog[L_REF] - 1);
      if (i == 0) t_last = t_take;
      fork
        wait (err === 1'b1);
        #(T_REF * 400.0);
      join_any
      disable fork;
      n_osc_edges = count_closed(L_OSC, t_last + 0.001, $realtime);
      check(err === 1'b1 && busy === 1'b0 && done === 1'b0, "wdog",
            $sformatf("CLK_REF stopped (P %0d): DONE %b ERR %b BUSY %b", P, done, err, busy));
      check(n_osc_edges >= RWD_P * P && n_osc_edges <= RWD_P * P + 8, "wdog",
            $sformatf("CLK_REF stopped (P %0d): ERR %0d OSC edges after the last reference edge (%0d expected)",
                      P, n_osc_edges, RWD_P * P));
      $display("wdog     CLK_REF stopped %s (P %0d): ERR %0d OSC edges after its last edge",
               (i == 0) ? "in the take's cycle" : (i == 1) ? "in the estimation" : "in the window", P, n_osc_edges);
      #(T_REF * 20.0);
      check(err === 1'b1 && busy === 1'b0, "wdog", "ERR fell while CLK_REF is missing");
      n_take = 0;
      start  = 1'b1;
      #(T_REF * 3.0);
      start  = 1'b0;
      check(err === 1'b1, "wdog", "ERR fell with a START while CLK_REF is missing (comment: it stays)");
      ref_run = 1'b1;
      fork
        wait (busy === 1'b1);
        #(T_REF * 20.0);
      join_any
      disable fork;
      if (i == 0) begin
        // stopped inside the take's clear: that START was not recorded (comment), the
        // reference side ends the conversion with ERR once the reference is back
        check(n_take == 0 && busy === 1'b0 && err === 1'b1, "wdog",
              $sformatf("CLK_REF back after a stop in the take's clear: %0d takes, BUSY %b ERR %b (comment: the START then is not recorded, ERR stays)",
                        n_take, busy, err));
        start = 1'b1;
        wait_busy_or_err(T_REF * 10.0);
        fork
          wait (busy === 1'b1);
          #(T_REF * 10.0);
        join_any
        disable fork;
        start = 1'b0;
        check(n_take == 1 && busy === 1'b1, "wdog", "no take of a START after the reference came back");
      end else
        check(n_take == 1 && busy === 1'b1, "wdog", "the START raised while CLK_REF was missing was not taken");
      wait_end(2.2e9);
      check_result("wdog", i, 10, e);
    end
  endtask

  // The slowest healthy die (8 kHz at P = 8: the prescaled cycle is 32 reference cycles) never
  // trips a watchdog, at M = 8 to 1536; the fastest (3 MHz at P = 1) neither. The watchdogs'
  // largest counts are printed against their limits.
  task automatic case_slow_fast();
    real e;
    int  tms [0:3] = '{0, 5, 10, 15};
    worst_e = 0.0;
    owd_max = 0;
    rwd_max = 0;
    for (int i = 0; i < 4; i++) begin
      set_die(0, 0.0, 1.6, F_MIN);
      convert(3, tms[i], i & 1);
      check_result("slow", 3, tms[i], e);
    end
    $display("slow     8 kHz at P = 8: largest oscillator-watchdog count %0d of %0d reference cycles, reference-watchdog count %0d of %0d OSC edges",
             owd_max, OWD_REF, rwd_max, RWD_P * 8);
    summary("slow", 4);
    worst_e = 0.0;
    owd_max = 0;
    rwd_max = 0;
    for (int i = 0; i < 3; i++) begin
      set_die(2, 70.0, 2.0, F_MAX);
      convert(0, 12 + i, i & 1);
      check_result("fast", 0, 12 + i, e);
    end
    $display("fast     3 MHz at P = 1: largest oscillator-watchdog count %0d of %0d reference cycles, reference-watchdog count %0d of %0d OSC edges",
             owd_max, OWD_REF, rwd_max, RWD_P);
    summary("fast", 3);
  endtask

  initial begin
    #(T_REF * 1.3);
    rst_n = 1'b1;
    n_conv = 0; case_ratio(120, 24);
    n_conv = 0; case_calibration();
    n_conv = 0; case_f4();
    n_conv = 0; case_trim_running();
    n_conv = 0; case_start();
    n_conv = 0; case_k_small();
    n_conv = 0; case_watchdogs();
    n_conv = 0; case_slow_fast();
    $display("checks = %0d", n_checks);
    $display("failures = %0d", n_fail);
    $finish;
  end

endmodule
