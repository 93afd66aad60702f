// jts_fdc: the uniform-resolution frequency-to-digital converter of jalthermosc (sky130_fd_sc_hd).
//
// Wake. After EN rises the converter releases the ring (HOLD) on the 4th reference edge and takes
// a request from the 34th on (33 whole reference periods: the wake).
//
// Handshake (the architecture, section "Handshake"). A rising START is counted in a two-bit Gray
// count clocked by START itself, so no rising edge is missed however short or late; the reference
// domain reads it through two flops and receives a request when it differs from the count it last
// received. A receipt latches TRIM_P and TRIM_M, raises BUSY and clears DONE and ERR on the same
// reference edge; a receipt during a conversion aborts it and starts the new one (the trim words
// then on the pins). Firmware holds START until BUSY rises (2 to 3 reference periods; during the
// wake, BUSY rises at once and the conversion starts after it). EN low or RST_N low clears the
// count and the whole converter at once: every request is cancelled, and a START held high through
// them is no request (it must fall and rise again).
//
// Conversion (the architecture, section "Converter"). Two counters serve both windows: the
// oscillator counter cnt_o on the prescaled clock clk_p = OSC / P, and the reference counter cnt_r
// on CLK_REF. The take (the first reference edge after the receipt once the wake is over)
// releases the oscillator domain and opens the reference side's window gate win_r on that edge
// (r0). The oscillator side follows win_r through two flops (the second is its own gate win_o) and
// counts each clk_p edge while win_o is high; the reference side follows win_o through two flops
// and counts each reference edge while that copy is high (cnt_r, the count F of the window on
// oscillator edges), while an up/down count e_q keeps O - F, where O is the count of reference
// edges while win_r is high (the window on reference edges). So both windows run at once from the
// start, each with its follower's two-flop delay at both of its ends:
//   W_r = (r0, r_end]  reference edges O,  oscillator edges cnt_o (exact to one count);
//   W_o = (A, B]       oscillator edges cnt_o,  reference edges F (exact to one count).
// Estimation: the first M prescaled cycles of W_o. The oscillator side flags their end; when the
// reference side sees the flag, F is K, the reference cycles in those M cycles. K's leading one p
// and the bit below it b (a 5-bit snapshot; K itself is not kept) index the generated table
// (rtl/jts_fdc_lut.svh) with TRIM_P and TRIM_M: each pair of trim words has entries of its own,
// since the trim rule gives dies of one class whose f differs by half an octave different windows
// (jts/lut.py). The entry names the slower clock and its stop count. K < 2 or an invalid entry
// ends in ERR.
// End of the measured window (its counts continue from the estimation: nothing restarts):
//   - entry on the reference: win_r falls on the reference edge where O reaches the stop count;
//   - entry on the oscillator, and K >= M + 2 (the oscillator surely the slower): the oscillator
//     side closes W_o itself on the clk_p edge where cnt_o reaches the stop count (the count and
//     sure_q cross held stable behind the two-flop flag go_q); once the reference side sees win_o
//     low, W_o's pair is the result;
//   - entry on the oscillator, K <= M + 1 (the two clocks too close for the estimate to tell): the
//     oscillator side flags the stop count, and win_r falls on the reference edge that sees it.
// After win_r falls, win_o follows it down and the reference side waits until its copy of win_o
// is low: both counters are then frozen, and a window that ended on a reference edge has waited
// for OSC edges after it. The result is the pair of the window whose own clock is the slower:
// W_r's (N_REF = O, loaded into cnt_r) when O <= cnt_o, else W_o's (N_REF = F).
// The frozen counters drive N_OSC and N_REF: f = P N_OSC / N_REF x 32768 Hz, each count exact to
// one count of the faster counter, and DONE rises at least one reference edge after N_REF's last
// change. N_OSC and N_REF hold while DONE is high (until the next receipt, EN low or RST_N low).
// The prescaler runs while the ring runs (HOLD high), so clk_p is a steady OSC / P in every window.
//
// Fail-safe (design review H1). The oscillator watchdog: a flop set by every raw OSC edge, seen by
// the reference side through two flops (on the third reference edge after the OSC edge) and
// cleared for one reference period after each sighting (an edge then is not seen; the next two
// edges ignore the flops, which still hold the flag from before the clear); 9 reference
// edges in a row without a sighting end the conversion with ERR, from the take to DONE: at most 12
// reference periods after OSC's last edge. The slowest healthy oscillator, 8 kHz (an edge every
// 4.1 reference periods), goes at most 7 reference edges without a sighting. The reference watchdog: a 4-bit Gray tick of the reference, read on the
// raw OSC through two flops; 256 P raw OSC edges with no change set rdead_q, which raises ERR at
// once (the reference domain cannot move; BUSY stays high until the reference is back). It runs
// from the receipt, so it also ends a request waiting for the wake. When the reference is back,
// its domain sees rdead_q, ends the conversion (BUSY falls) with ERR and drops any request received
// meanwhile. Counters that would saturate end in ERR.
//
// Outputs. HOLD, BUSY, DONE and N_REF are reference-domain registers; N_OSC is the oscillator
// counter, frozen before DONE rises and held while DONE is high; ERR is the OR of two registers
// (err_q, and rdead_q for a missing reference). A reader on another clock synchronises DONE alone,
// then reads N_OSC and N_REF.
//
// Each signal that crosses between the clock domains is marked "crossing" where it is made.
`timescale 1ns / 1ps

module jts_fdc (
  input  logic        clk_ref,   // 32.768 kHz reference
  input  logic        rst_n,     // asynchronous reset, active low
  input  logic        en,        // 1: analog powered; 0: converter cleared, requests cancelled
  input  logic        start,     // rising edge requests one conversion
  input  logic [1:0]  trim_p,    // prescaler P = 2^trim_p
  input  logic [3:0]  trim_m,    // window M = {1, 1.5}[trim_m[0]] * 2^(3 + trim_m[3:1])
  input  logic        osc,       // level-shifted oscillator (VDD swing)
  output logic        hold,      // 0 holds the ring in its start state; 1 lets it run
  output logic        busy,
  output logic        done,
  output logic        err,
  output logic [15:0] n_osc,     // prescaled oscillator cycles in the measured window
  output logic [15:0] n_ref      // reference cycles in the measured window
);

  `include "jts_fdc_lut.svh"

  localparam int HOLD_EDGE = 4;    // HOLD rises on this reference edge after EN
  localparam int TAKE_EDGE = 34;   // a request is taken from this edge on (>= 33 periods)
  localparam int OWD_LIM   = 9;    // oscillator watchdog: reference edges in a row with no OSC edge
  localparam int RWD_P     = 256;  // reference watchdog: prescaled cycles with no reference edge

  // The next code of a 4-bit Gray count.
  function automatic logic [3:0] gray_inc(input logic [3:0] g);
    logic [3:0] b;
    b[3] = g[3];
    for (int i = 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    b = b + 4'd1;
    return b ^ (b >> 1);
  endfunction

  // ---------------------------------------------------------------------------------------
  // Resets. RST_N low or EN low clears the reference domain at once; release on clk_ref.
  // ---------------------------------------------------------------------------------------
  logic       arst_n, rrst_n;
  logic [1:0] rrst_q;

  // crossing: asynchronous clear, released through rrst_q. always_comb (not assign) so that a
  // clear held from time zero reaches the flops below as an event in RTL simulation (it runs once
  // after every process has started).
  always_comb arst_n = rst_n & en;

  always_ff @(posedge clk_ref or negedge arst_n)
    if (!arst_n) rrst_q <= 2'b00;
    else         rrst_q <= {rrst_q[0], 1'b1};

  assign rrst_n = rrst_q[1];

  // ---------------------------------------------------------------------------------------
  // START: a two-bit Gray count of its rising edges (00 01 11 10), cleared by RST_N or EN low.
  // ---------------------------------------------------------------------------------------
  logic [1:0] sreq_q;

  always_ff @(posedge start or negedge arst_n)
    if (!arst_n) sreq_q <= 2'b00;
    else         sreq_q <= {sreq_q[0], ~sreq_q[1]};

  // ---------------------------------------------------------------------------------------
  // Signals of the oscillator domains (declared here, driven below).
  // ---------------------------------------------------------------------------------------
  logic        win_o, est_o, rch_o, alive_q, rdead_q;
  logic [15:0] cnt_o;

  // ---------------------------------------------------------------------------------------
  // Reference domain (clk_ref)
  // ---------------------------------------------------------------------------------------
  typedef enum logic [2:0] {S_IDLE, S_WAIT, S_RUN, S_CLOSE, S_LOAD} state_t;
  state_t      st;
  logic [5:0]  wake_cnt;               // reference edges since EN rose (saturates at 63)
  logic        hold_q, busy_q, done_q, err_q;
  logic        osc_clr_q;              // 1: the prescaled oscillator domain held clear
  logic        wclr_q;                 // 1: both watchdogs' raw-OSC flops held clear
  logic [1:0]  ack_q;                  // the START count last received
  logic [1:0]  rq_s0, rq_s1;           // crossing start -> ref: Gray count, two flops
  logic [1:0]  trim_p_q;               // no reset: loaded at each receipt
  logic [3:0]  trim_m_q;
  logic [15:0] cnt_r;
  logic signed [9:0] e_q;              // O - F
  logic        win_r;                  // the window on reference edges
  logic        dec_q, sure_q, go_q;
  logic [3:0]  kp_q;                   // K's leading one (0: K < 2)
  logic        kb_q;                   // the bit below it
  logic [3:0]  tick_q;                 // free-running Gray tick, read by the reference watchdog
  logic [3:0]  owd_q;                  // reference edges in a row with no OSC edge seen
  // crossing osc -> ref: one-bit flags through two flops each; cleared while their domain is
  logic [1:0]  wo_s, es_s, rc_s, dd_s;
  logic [1:0]  al_s;                   // crossing osc -> ref: OSC edge flag alive_q, two flops
  logic        aclr_q;                 // 1: clears alive_q (one reference period after a sighting)
  logic        aclr_d;                 // aclr_q one edge later: al_s still holds the old flag

  logic        new_req, take, osc_edge, owd_trip, named_ref, fail, cnt_o_done;
  logic [15:0] m_len, cnt_r_nx;
  logic signed [16:0] o_cnt;           // O = F + e_q
  logic [3:0]  kp_nx;
  logic        kb_nx;

  logic [JTS_LUT_W-1:0]      lut;
  logic                      lut_valid, lut_on_ref;
  logic [JTS_LUT_STOP_W-1:0] lut_stop;

  assign new_req  = (rq_s1 != ack_q);
  assign take     = (wake_cnt >= 6'(TAKE_EDGE - 1));
  assign osc_edge = al_s[1] && !aclr_q && !aclr_d;   // an OSC edge since the last sighting
  assign owd_trip = !osc_edge && (owd_q == 4'(OWD_LIM - 1));
  assign cnt_r_nx = (cnt_r == 16'hFFFF) ? cnt_r : cnt_r + 16'd1;
  assign o_cnt    = $signed({1'b0, cnt_r}) + 17'(e_q);
  // M = {2, 3}[h] << (2 + TRIM_M[3:1]): 8 .. 1536
  assign m_len    = (trim_m_q[0] ? 16'd3 : 16'd2) << (4'd2 + {1'b0, trim_m_q[3:1]});

  // K's leading one and the bit below it, from F when the estimation's end is seen.
  always_comb begin
    kp_nx = 4'd0;
    for (int i = 1; i < 16; i++)
      if (cnt_r[i]) kp_nx = 4'(i);
    kb_nx = (kp_nx != 4'd0) ? cnt_r[kp_nx - 4'd1] : 1'b0;
  end

  // The table's entry: index {TRIM_P, TRIM_M, p, b} (design review F4).
  assign lut        = jts_fdc_lut(trim_p_q, trim_m_q, kp_q, kb_q);
  assign lut_valid  = lut[JTS_LUT_W-1] && (kp_q != 4'd0);
  assign lut_on_ref = lut[JTS_LUT_W-2];
  assign lut_stop   = lut[JTS_LUT_STOP_W-1:0];
  assign named_ref  = dec_q && lut_valid && lut_on_ref;

  // Faults that end a running conversion with ERR: no OSC edge for OWD_LIM reference edges, a
  // counter at its end (the reference counter, e_q, or the oscillator counter when it is read),
  // K < 2, an invalid entry. crossing osc -> ref: cnt_o is read only once the copy of win_o is
  // low (its counter frozen, held stable since, two reference edges ago at least).
  assign cnt_o_done = !wo_s[1] && ((st == S_CLOSE) || (st == S_RUN && go_q && sure_q));
  assign fail = (st == S_RUN || st == S_CLOSE)
                && (owd_trip || cnt_r == 16'hFFFF || e_q == 10'sd511 || e_q == -10'sd512
                    || (st == S_RUN && !dec_q && es_s[1] && kp_nx == 4'd0)
                    || (st == S_RUN && dec_q && !lut_valid)
                    || (cnt_o_done && cnt_o == 16'hFFFF));

  always_ff @(posedge clk_ref) begin
    // Synchronisers of the oscillator domains' flags: cleared (synchronously) while their
    // domain is held clear, so that no old value is read after a release.
    wo_s <= osc_clr_q ? 2'b00 : {wo_s[0], win_o};
    es_s <= osc_clr_q ? 2'b00 : {es_s[0], est_o};
    rc_s <= osc_clr_q ? 2'b00 : {rc_s[0], rch_o};
    al_s <= wclr_q    ? 2'b00 : {al_s[0], alive_q};
    aclr_q <= wclr_q | osc_edge;      // crossing ref -> osc: clears alive_q asynchronously
    aclr_d <= aclr_q;
    dd_s <= wclr_q    ? 2'b00 : {dd_s[0], rdead_q};
    rq_s0 <= sreq_q;
    rq_s1 <= rq_s0;
  end

  always_ff @(posedge clk_ref or negedge rrst_n)
    if (!rrst_n) begin
      st        <= S_IDLE;
      wake_cnt  <= 6'd2;                  // the reset synchroniser took edges 1 and 2
      hold_q    <= 1'b0;
      busy_q    <= 1'b0;
      done_q    <= 1'b0;
      err_q     <= 1'b0;
      osc_clr_q <= 1'b1;
      wclr_q    <= 1'b1;
      ack_q     <= 2'b00;
      cnt_r     <= '0;
      e_q       <= '0;
      win_r     <= 1'b0;
      dec_q     <= 1'b0;
      sure_q    <= 1'b0;
      go_q      <= 1'b0;
      kp_q      <= '0;
      kb_q      <= 1'b0;
      tick_q    <= '0;
      owd_q     <= '0;
    end else begin
      if (wake_cnt != 6'h3F) wake_cnt <= wake_cnt + 6'd1;
      if (wake_cnt + 6'd1 >= 6'(HOLD_EDGE)) hold_q <= 1'b1;
      if (!wclr_q) tick_q <= gray_inc(tick_q);
      // Both windows' counts: F on the follower's copy of win_o, O - F in e_q.
      if (st == S_RUN || st == S_CLOSE) begin
        if (wo_s[1]) cnt_r <= cnt_r_nx;
        if (win_r && !wo_s[1])      e_q <= e_q + 10'sd1;
        else if (!win_r && wo_s[1]) e_q <= e_q - 10'sd1;
      end
      owd_q <= (osc_edge || st == S_IDLE || st == S_WAIT) ? 4'd0 : owd_q + 4'd1;

      if ((dd_s[1] && st != S_IDLE) || (fail && !new_req)) begin
        // ERR: a fault of the conversion, or the reference was missing (its watchdog tripped),
        // when any request received meanwhile is dropped.
        if (dd_s[1]) ack_q <= rq_s1;
        err_q     <= 1'b1;
        busy_q    <= 1'b0;
        osc_clr_q <= 1'b1;
        wclr_q    <= 1'b1;
        win_r     <= 1'b0;
        cnt_r     <= '0;
        st        <= S_IDLE;
      end else if (new_req) begin
        // Receipt: latch the trim words, BUSY up, DONE and ERR down, the oscillator domain
        // cleared (a conversion under way is aborted); the watchdogs run from here (the
        // oscillator watchdog counts from the take).
        ack_q     <= rq_s1;
        trim_p_q  <= trim_p;             // crossing pins -> osc: the domain is held clear from
        trim_m_q  <= trim_m;             // this edge until the take, one edge later at least
        busy_q    <= 1'b1;
        done_q    <= 1'b0;
        err_q     <= 1'b0;
        osc_clr_q <= 1'b1;
        wclr_q    <= 1'b0;
        win_r     <= 1'b0;
        dec_q     <= 1'b0;               // the decision's flops cleared one edge before the
        sure_q    <= 1'b0;               // take at the least, so that go_q (go_s's input) is low
        go_q      <= 1'b0;               // when the oscillator domain is released
        st        <= S_WAIT;
      end else
        case (st)
          S_WAIT:                        // received; the watchdogs run, the wake may not be over
            if (take) begin              // the take: release the oscillator domain and open
              osc_clr_q <= 1'b0;         // win_r on this edge (r0); the oscillator side's two
              win_r     <= 1'b1;         // flops follow it from the release
              cnt_r     <= '0;
              e_q       <= '0;
              st        <= S_RUN;
            end

          S_RUN:
            if (!dec_q) begin
              if (es_s[1]) begin         // the estimation's end seen: F is K
                kp_q   <= kp_nx;
                kb_q   <= kb_nx;
                sure_q <= (cnt_r >= m_len + 16'd2);
                dec_q  <= 1'b1;
              end
            end else if (named_ref) begin
              if (o_cnt + 17'sd1 >= $signed({7'b0, lut_stop})) begin
                win_r <= 1'b0;           // W_r ends on this edge with O = the stop count
                st    <= S_CLOSE;
              end
            end else begin               // entry on the oscillator
              go_q <= 1'b1;              // crossing ref -> osc: lut_stop and sure_q are settled
                                         // one reference edge before go_q rises
              if (go_q && sure_q && !wo_s[1]) begin
                // W_o closed itself and the counts are frozen (cnt_r last moved on the edge
                // before): W_o's pair, DONE now.
                win_r  <= 1'b0;
                busy_q <= 1'b0;
                wclr_q <= 1'b1;
                done_q <= 1'b1;
                st     <= S_IDLE;
              end else if (go_q && !sure_q && rc_s[1]) begin
                win_r <= 1'b0;
                st    <= S_CLOSE;
              end
            end

          S_CLOSE:                       // win_r is low: wait until the copy of win_o is too
            if (!wo_s[1]) begin          // both counters frozen
              if (o_cnt <= $signed({1'b0, cnt_o}))
                cnt_r <= o_cnt[15:0];    // W_r's pair: the reference is the slower clock
              st <= S_LOAD;
            end

          S_LOAD: begin                  // N_REF changed on the last edge at the latest
            done_q <= 1'b1;
            busy_q <= 1'b0;
            wclr_q <= 1'b1;
            st     <= S_IDLE;
          end

          default: st <= S_IDLE;         // S_IDLE
        endcase
    end

  assign hold  = hold_q;
  assign busy  = busy_q;
  assign done  = done_q;
  assign err   = err_q | rdead_q;
  assign n_osc = cnt_o;
  assign n_ref = cnt_r;

  // ---------------------------------------------------------------------------------------
  // Raw OSC: the oscillator watchdog's edge flag (crossing ref -> osc: aclr_q clears it
  // asynchronously; a release near an OSC edge may leave it either way, which al_s resolves), and
  // the reference watchdog (crossing ref -> osc: wclr_q clears it asynchronously; release through
  // two flops).
  // ---------------------------------------------------------------------------------------
  always_ff @(posedge osc or posedge aclr_q)
    if (aclr_q) alive_q <= 1'b0;
    else        alive_q <= 1'b1;

  logic [1:0]  wrst_q;
  logic [3:0]  tk_s1, tk_s2, tk_s3;
  logic [10:0] rwd_q;                    // raw OSC edges since the last reference tick was seen
  logic [10:0] rwd_lim;

  always_ff @(posedge osc or posedge wclr_q)
    if (wclr_q) wrst_q <= 2'b00;
    else        wrst_q <= {wrst_q[0], 1'b1};

  // trim_p_q is settled (quasi-static) before wclr_q's release reaches wrst_q[1]
  assign rwd_lim = (11'(RWD_P) << trim_p_q) - 11'd1;

  // The 4-bit tick changes on every reference edge, so it cannot alias while fewer than 16
  // reference edges fall between two OSC edges (the oscillator watchdog ends slower ones).
  // The tick's synchroniser and last sample carry no reset: a stale pair after a release reads as
  // a change, which only restarts the count.
  always_ff @(posedge osc) begin
    tk_s1 <= tick_q;                     // crossing ref -> osc: Gray tick, two flops
    tk_s2 <= tk_s1;
    tk_s3 <= tk_s2;                      // the previous sample
  end

  always_ff @(posedge osc or negedge wrst_q[1])
    if (!wrst_q[1]) begin
      rwd_q   <= '0;
      rdead_q <= 1'b0;
    end else begin
      if (tk_s2 != tk_s3)        rwd_q   <= '0;
      else if (rwd_q != rwd_lim) rwd_q   <= rwd_q + 11'd1;
      else                       rdead_q <= 1'b1;
    end

  // ---------------------------------------------------------------------------------------
  // Prescaler on the raw OSC: it runs while the ring runs (HOLD high), so that clk_p is a
  // steady OSC / P from the first edge of every window; HOLD low (the wake, EN low) clears it.
  // ---------------------------------------------------------------------------------------
  logic [1:0] prst_q;
  logic [2:0] div_q;
  logic [3:0] clk_taps;
  logic       clk_p;

  // crossing ref -> osc: hold_q clears the prescaler asynchronously; release through prst_q
  always_ff @(posedge osc or negedge hold_q)
    if (!hold_q) prst_q <= 2'b00;
    else         prst_q <= {prst_q[0], 1'b1};

  always_ff @(posedge osc or negedge prst_q[1])
    if (!prst_q[1]) div_q <= 3'd0;
    else            div_q <= div_q + 3'd1;

  // Clock select: trim_p_q changes only at a receipt, where the domain is cleared.
  assign clk_taps = {div_q, osc};        // osc, osc/2, osc/4, osc/8
  assign clk_p    = clk_taps[trim_p_q];

  // ---------------------------------------------------------------------------------------
  // Prescaled oscillator domain (clk_p = OSC / P), cleared by osc_clr_q. Its counter and flags
  // hold after a conversion until the next receipt (N_OSC).
  // ---------------------------------------------------------------------------------------
  logic        g_s0, closed_o;
  logic [1:0]  go_s;
  logic [15:0] cnt_o_nx;
  logic        self_end;

  assign cnt_o_nx = (cnt_o == 16'hFFFF) ? cnt_o : cnt_o + 16'd1;
  // W_o closes itself on this edge: the oscillator surely the slower, its stop count reached.
  assign self_end = win_o && go_s[1] && sure_q && (cnt_o_nx >= 16'(lut_stop));

  // crossing ref -> osc: osc_clr_q clears the domain asynchronously. Its release needs no
  // synchroniser: at release every flop here but g_s0 has its D input at its cleared value, and
  // g_s0 is win_r's synchroniser, which rises on the release's edge.
  always_ff @(posedge clk_p or posedge osc_clr_q)
    if (osc_clr_q) begin
      g_s0     <= 1'b0;
      win_o    <= 1'b0;
      closed_o <= 1'b0;
      go_s     <= 2'b00;
      cnt_o    <= '0;
      est_o    <= 1'b0;
      rch_o    <= 1'b0;
    end else begin
      g_s0  <= win_r;                    // crossing ref -> osc: win_r, two flops (g_s0, win_o)
      go_s  <= {go_s[0], go_q};          // crossing ref -> osc: go_q, two flops
      win_o <= g_s0 && !closed_o && !self_end;
      if (self_end) closed_o <= 1'b1;
      if (win_o) begin
        cnt_o <= cnt_o_nx;
        if (cnt_o_nx >= m_len) est_o <= 1'b1;   // crossing ref -> osc: m_len from trim_m_q
        if (go_s[1] && !sure_q && cnt_o_nx >= 16'(lut_stop)) rch_o <= 1'b1;
      end
    end

endmodule
