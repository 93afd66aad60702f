// jts_fdc: the uniform-resolution frequency-to-digital converter of jalthermosc (sky130_fd_sc_hd).
// After EN rises it releases the ring (HOLD) on the 4th reference edge and takes a rising START
// once 33 reference periods have passed; a START raised during the wake, or while EN is low,
// stays pending, and a rising START clears DONE and ERR at once. At the take it latches the trim
// words with the oscillator domain held clear, and releases that domain one reference cycle later.
// A conversion counts the prescaled oscillator (OSC / P) and the 32.768 kHz reference together.
// The reference cycles K in the first M prescaled cycles give the index {TRIM_P, g, h, b} of a
// constant table (rtl/jts_fdc_lut.svh; g = p - 3 - TRIM_M[3:1] with p K's leading one, b the bit
// below it, h = TRIM_M[0]), whose entry names the slower counter and its stop count. Each side
// captures the other's count on its own first edge, so the measured window can start on either
// clock's edge; it ends on an edge of the named counter's clock once that counter reaches the stop
// count (at once if it already has). If by then the named counter has counted more cycles than the
// other, the other clock is the slower one (the estimate cannot tell when K is about M), and the
// window ends on that clock's next edge instead. The window's edges are thus those of the clock
// with the smaller count, and N_OSC and N_REF are each exact to one count of the faster counter:
// f = P N_OSC / N_REF x 32768 Hz. Counters saturate; K < 2 or an invalid entry gives ERR.
// Two watchdogs run from the take: no oscillator edge for 64 reference cycles (seen on the raw
// OSC, so that a slow die at P = 8 does not trip it while the prescaled domain is being released),
// or no reference edge for 256 prescaled oscillator cycles (counted on the raw OSC as 256 P
// edges); either ends the conversion with ERR. A missing reference raises ERR and drops BUSY from
// the oscillator side, since the reference domain cannot move; ERR stays high while the reference
// is missing, and a START raised then is taken once it is back. A START raised in the two to
// three reference cycles after a take is not recorded (nor, if the reference stopped within them,
// until it is back). Nothing is taken without the reference: a START waits for it.
// EN low or RST_N low clears the converter at once (asynchronously); a START raised during a
// conversion aborts it, and is then taken as a new one.
// Behaviour in full: the architecture, sections "Macro pins (jts_top)" and "Converter", and the
// design review's R5, R6, F4 and G2.
`timescale 1ns / 1ps

module jts_fdc (
  input  logic        clk_ref,   // 32.768 kHz reference
  input  logic        rst_n,     // asynchronous reset, active low
  input  logic        en,        // 1: analog powered; 0: converter idle, oscillator domain cleared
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

  localparam logic [15:0] CNT_MAX   = 16'hFFFF;
  localparam int          HOLD_EDGE = 4;   // HOLD rises on this clk_ref edge after EN
  localparam int          TAKE_EDGE = 34;  // START taken from this edge on (>= 33 periods)
  localparam int          OWD_REF   = 64;  // oscillator watchdog: reference cycles with no OSC edge
  localparam int          RWD_P     = 256; // reference watchdog: prescaled cycles with no reference edge

  function automatic logic [15:0] gray(input logic [15:0] b);
    return b ^ (b >> 1);
  endfunction

  function automatic logic [15:0] ungray(input logic [15:0] g);
    logic [15:0] b;
    b[15] = g[15];
    for (int i = 14; i >= 0; i--) b[i] = b[i+1] ^ g[i];
    return b;
  endfunction

  function automatic logic [15:0] sat_inc(input logic [15:0] c);
    return (c == CNT_MAX) ? c : c + 16'd1;
  endfunction

  // ---------------------------------------------------------------------------------------
  // Reference domain reset: RST_N low or EN low clears it at once; release on clk_ref.
  // ---------------------------------------------------------------------------------------
  logic       arst_n;
  logic [1:0] rrst_q;
  logic       rrst_n;

  assign arst_n = rst_n & en;             // crossing: asynchronous assertion, release through
                                          // the two-flop reset synchroniser rrst_q on clk_ref

  always_ff @(posedge clk_ref or negedge arst_n)
    if (!arst_n) rrst_q <= 2'b00;
    else         rrst_q <= {rrst_q[0], 1'b1};

  assign rrst_n = rrst_q[1];

  // ---------------------------------------------------------------------------------------
  // START: a rising edge sets req_q; the reference domain clears it after the take.
  // ---------------------------------------------------------------------------------------
  logic req_q, req_clr_q, req_rst_n;
  logic [1:0] req_s;

  assign req_rst_n = rst_n & ~req_clr_q;    // EN low keeps a request: it waits for the wake
  // crossing START -> ref: req_q through the two-flop synchroniser req_s; four-phase clear: the
  // ref domain holds req_clr_q until it sees req_s low

  // A rising START is recorded also while EN is low (taken after the wake), not while RST_N is
  // low nor in the two to three reference cycles after a take (req_clr_q high).
  always_ff @(posedge start or negedge req_rst_n)
    if (!req_rst_n) req_q <= 1'b0;
    else            req_q <= 1'b1;

  // ---------------------------------------------------------------------------------------
  // Signals of the other domains seen from the reference side (declared here, driven below).
  // ---------------------------------------------------------------------------------------
  logic        osc_clr_q;                 // ref flop: 1 clears the oscillator domain
  logic        aclr_q;                    // ref flop: 1 clears the OSC edge flag alive_q
  logic        wclr_q;                    // ref flop: 1 clears the reference watchdog's domain
  logic [1:0]  trim_p_q;
  logic [3:0]  trim_m_q;
  logic [15:0] cnt_r, cnt_r_g;            // reference counter, binary and Gray
  logic [3:0]  tick_q, tick_g, tick_nx;   // free-running reference tick count, binary and Gray
  logic        started_o, refreq_o, asap_o, odone_o, oerr_o;
  logic        oend_q;                    // ref flop: 1 moves the window to oscillator edges
  logic        alive_q, ref_dead_q;
  logic [15:0] cnt_o_g;
  logic [JTS_LUT_STOP_W-1:0] stop_q;
  logic [15:0] cnt_o, n_ref_o;            // cnt_o is N_OSC once the oscillator side ends

  // ---------------------------------------------------------------------------------------
  // Reference domain (clk_ref): wake sequencer, handshake, reference counter, oscillator
  // watchdog, outputs
  // ---------------------------------------------------------------------------------------
  typedef enum logic [1:0] {R_IDLE, R_ARM, R_RUN} rstate_t;
  rstate_t     rstate;
  logic [5:0]  wake_cnt;                  // clk_ref edges since EN rose (saturates at 63)
  logic        hold_q, busy_q, done_q, err_q;
  logic [1:0]  started_s, refreq_s, odone_s, oerr_s, alive_s, rdead_s;
  logic [15:0] fo_s1, fo_s2;
  logic [15:0] fo_bin;
  logic        r_started;
  logic [15:0] r0, fo0;
  logic [15:0] n_osc_q, n_ref_q;
  logic [15:0] cnt_r_nx, r_len;
  logic [6:0]  owd_q;                     // reference cycles since the last OSC edge was seen
  logic        flags_clear, take, new_req, osc_dead;

  assign fo_bin      = ungray(fo_s2);
  assign cnt_r_nx    = sat_inc(cnt_r);
  assign r_len       = cnt_r_nx - r0;
  assign flags_clear = ~(started_s[1] | refreq_s[1] | odone_s[1] | oerr_s[1] | rdead_s[1]);
  assign new_req     = req_s[1] & ~req_clr_q;
  assign take        = (rstate == R_IDLE) && (wake_cnt >= 6'(TAKE_EDGE - 1)) && new_req
                       && flags_clear;
  assign osc_dead    = (owd_q == 7'(OWD_REF - 1)) && !alive_s[1];
  assign tick_nx     = tick_q + 4'd1;

  always_ff @(posedge clk_ref or negedge rrst_n)
    if (!rrst_n) begin
      req_s     <= '0;
      started_s <= '0;
      refreq_s  <= '0;
      odone_s   <= '0;
      oerr_s    <= '0;
      alive_s   <= '0;
      rdead_s   <= '0;
      fo_s1     <= '0;
      fo_s2     <= '0;
    end else begin
      req_s     <= {req_s[0], req_q};
      started_s <= {started_s[0], started_o};  // crossing osc -> ref: flags, two flops each;
                                               // stop_q, asap_o, cnt_o, n_ref_o are held stable
                                               // before their flag rises, until the domain is
                                               // cleared
      refreq_s  <= {refreq_s[0], refreq_o};
      odone_s   <= {odone_s[0], odone_o};
      oerr_s    <= {oerr_s[0], oerr_o};
      alive_s   <= {alive_s[0], alive_q};      // crossing osc -> ref: OSC edge flag, two flops
      rdead_s   <= {rdead_s[0], ref_dead_q};   // crossing osc -> ref: watchdog flag, two flops
      fo_s1     <= cnt_o_g;                // crossing osc -> ref: Gray count, two flops
      fo_s2     <= fo_s1;
    end

  always_ff @(posedge clk_ref or negedge rrst_n)
    if (!rrst_n) begin
      rstate    <= R_IDLE;
      wake_cnt  <= 6'd2;                  // the reset synchroniser took edges 1 and 2
      hold_q    <= 1'b0;
      busy_q    <= 1'b0;
      done_q    <= 1'b0;
      err_q     <= 1'b0;
      osc_clr_q <= 1'b1;
      aclr_q    <= 1'b1;
      wclr_q    <= 1'b1;
      oend_q    <= 1'b0;
      req_clr_q <= 1'b0;
      trim_p_q  <= '0;
      trim_m_q  <= '0;
      cnt_r     <= '0;
      cnt_r_g   <= '0;
      tick_q    <= '0;
      tick_g    <= '0;
      owd_q     <= '0;
      r_started <= 1'b0;
      r0        <= '0;
      fo0       <= '0;
      n_osc_q   <= '0;
      n_ref_q   <= '0;
    end else begin
      if (wake_cnt != 6'h3F) wake_cnt <= wake_cnt + 6'd1;
      if (wake_cnt + 6'd1 >= 6'(HOLD_EDGE)) hold_q <= 1'b1;
      if (req_clr_q && !req_s[1]) req_clr_q <= 1'b0;
      tick_q <= tick_nx;                   // seen by the reference watchdog (Gray, tick_g)
      tick_g <= tick_nx ^ (tick_nx >> 1);

      case (rstate)
        R_IDLE: begin
          osc_clr_q <= 1'b1;
          aclr_q    <= 1'b1;
          wclr_q    <= 1'b1;
          oend_q    <= 1'b0;
          if (take) begin                  // the oscillator domain is held clear here
            trim_p_q  <= trim_p;             // crossing ref -> osc: quasi-static, settled one
            trim_m_q  <= trim_m;             // reference cycle before osc_clr_q falls, and two
                                             // OSC edges before the watchdog domain runs
            busy_q    <= 1'b1;
            done_q    <= 1'b0;
            err_q     <= 1'b0;
            n_osc_q   <= '0;
            n_ref_q   <= '0;
            req_clr_q <= 1'b1;
            cnt_r     <= '0;
            cnt_r_g   <= '0;
            r_started <= 1'b0;
            owd_q     <= '0;               // both watchdogs run from the take
            wclr_q    <= 1'b0;
            rstate    <= R_ARM;
          end
        end

        R_ARM: begin                     // trims settled: release the oscillator domain
          osc_clr_q <= 1'b0;
          aclr_q    <= alive_s[1];
          owd_q     <= alive_s[1] ? 7'd0 : owd_q + 7'd1;
          cnt_r     <= cnt_r_nx;
          cnt_r_g   <= gray(cnt_r_nx);
          rstate    <= R_RUN;
        end

        R_RUN: begin
          cnt_r   <= cnt_r_nx;
          cnt_r_g <= gray(cnt_r_nx);
          // Oscillator watchdog: alive_q is set by any OSC edge; once seen here it is cleared
          // (aclr_q held until the synchroniser shows it low: four-phase), so a sighting comes
          // at least every OSC period plus about four reference cycles on a running OSC.
          aclr_q  <= alive_s[1];
          owd_q   <= alive_s[1] ? 7'd0 : owd_q + 7'd1;
          if (!r_started && started_s[1]) begin
            r_started <= 1'b1;           // reference-side window opens on this edge
            r0        <= cnt_r_nx;
            fo0       <= fo_bin;
          end
          if (new_req) begin             // a new START: abort, then take it from R_IDLE
            osc_clr_q <= 1'b1;
            aclr_q    <= 1'b1;
            wclr_q    <= 1'b1;
            busy_q    <= 1'b0;
            rstate    <= R_IDLE;
          end else if (oerr_s[1] || rdead_s[1] || osc_dead || cnt_r == CNT_MAX) begin
            err_q     <= 1'b1;           // K < 2, index outside the LUT, saturated counter,
            busy_q    <= 1'b0;           // no OSC edge for 64 reference cycles, or (the
            osc_clr_q <= 1'b1;           // reference back) the reference watchdog tripped
            aclr_q    <= 1'b1;
            wclr_q    <= 1'b1;
            rstate    <= R_IDLE;
          end else if (odone_s[1]) begin // window on oscillator edges: results from there
            n_osc_q   <= cnt_o;
            n_ref_q   <= n_ref_o;
            done_q    <= 1'b1;
            busy_q    <= 1'b0;
            osc_clr_q <= 1'b1;
            aclr_q    <= 1'b1;
            wclr_q    <= 1'b1;
            rstate    <= R_IDLE;
          end else if (refreq_s[1] && r_started && !oend_q && (asap_o || r_len >= 16'(stop_q)))
          begin                          // window on reference edges: its end
            if (fo_bin != CNT_MAX && fo_bin - fo0 < r_len) begin
              oend_q    <= 1'b1;         // the oscillator counted fewer: it is the slower
            end else begin               // clock, so the window ends on its next edge instead
              if (fo_bin == CNT_MAX)     // oscillator counter saturated: no result
                err_q   <= 1'b1;
              else begin
                n_ref_q <= r_len;
                n_osc_q <= fo_bin - fo0;
                done_q  <= 1'b1;
              end
              busy_q    <= 1'b0;
              osc_clr_q <= 1'b1;
              aclr_q    <= 1'b1;
              wclr_q    <= 1'b1;
              rstate    <= R_IDLE;
            end
          end
        end

        default: rstate <= R_IDLE;
      endcase
    end

  // A missing reference: the reference domain cannot move, so the watchdog's flag ends BUSY
  // and raises ERR directly (and keeps ERR high while the reference is missing, a START raised
  // meanwhile included); once the reference is back, the reference domain sees the flag, sets
  // err_q (or aborts for a pending START and takes it) and clears the watchdog's domain.
  // crossing osc -> pins: ref_dead_q reaches BUSY and ERR directly (it rises only during a
  // conversion, and falls when the reference domain ends it or EN or RST_N falls).
  assign hold  = hold_q;
  assign busy  = busy_q & ~ref_dead_q;
  assign done  = done_q & ~req_q;           // a rising START clears DONE and ERR at once
  assign err   = (err_q & ~req_q) | ref_dead_q;
  assign n_osc = n_osc_q;
  assign n_ref = n_ref_q;

  // ---------------------------------------------------------------------------------------
  // Oscillator watchdog's edge flag, on the raw OSC: set by any rising OSC edge, cleared from
  // the reference side. crossing ref -> osc: aclr_q clears it asynchronously; its release near
  // an OSC edge may leave alive_q either way, which the two flops of alive_s resolve.
  // ---------------------------------------------------------------------------------------
  always_ff @(posedge osc or posedge aclr_q)
    if (aclr_q) alive_q <= 1'b0;
    else        alive_q <= 1'b1;

  // ---------------------------------------------------------------------------------------
  // Reference watchdog, on the raw OSC (it runs from the take, while the prescaled domain is
  // still held clear, and needs no prescaler): the reference tick count in Gray code changes on
  // every reference edge; 256 P OSC edges (256 prescaled cycles) without a change set
  // ref_dead_q. The 4-bit tick count cannot alias while fewer than 16 reference edges fall
  // between two OSC edges (OSC above 2.05 kHz; the oscillator watchdog ends slower ones).
  // ---------------------------------------------------------------------------------------
  logic [1:0]  wrst_q;
  logic [3:0]  tk_s1, tk_s2, tk_s3;
  logic [11:0] rwd_q;                     // OSC edges since the last reference tick was seen
  logic [11:0] rwd_lim;

  // crossing ref -> osc: wclr_q clears the domain asynchronously; release through two flops on OSC
  always_ff @(posedge osc or posedge wclr_q)
    if (wclr_q) wrst_q <= 2'b00;
    else        wrst_q <= {wrst_q[0], 1'b1};

  // trim_p_q is settled before wclr_q falls' release reaches wrst_q[1] (quasi-static)
  assign rwd_lim = (12'(RWD_P) << trim_p_q) - 12'd1;

  always_ff @(posedge osc or negedge wrst_q[1])
    if (!wrst_q[1]) begin
      tk_s1      <= '0;
      tk_s2      <= '0;
      tk_s3      <= '0;
      rwd_q      <= '0;
      ref_dead_q <= 1'b0;
    end else begin
      tk_s1 <= tick_g;                     // crossing ref -> osc: Gray tick count, two flops
      tk_s2 <= tk_s1;
      tk_s3 <= tk_s2;                      // the previous sample
      if (tk_s2 != tk_s3)        rwd_q      <= '0;
      else if (rwd_q != rwd_lim) rwd_q      <= rwd_q + 12'd1;
      else                       ref_dead_q <= 1'b1;
    end

  // ---------------------------------------------------------------------------------------
  // Prescaler on osc, cleared with the oscillator domain.
  // ---------------------------------------------------------------------------------------
  logic [1:0] prst_q;
  logic [2:0] div_q;
  logic [3:0] clk_taps;
  logic       clk_p;

  // crossing ref -> osc: osc_clr_q clears the domain asynchronously; release through two flops
  // on osc (prst_q, the prescaler) and two on clk_p (orst_q, the rest)
  always_ff @(posedge osc or posedge osc_clr_q)
    if (osc_clr_q) prst_q <= 2'b00;
    else           prst_q <= {prst_q[0], 1'b1};

  always_ff @(posedge osc or negedge prst_q[1])
    if (!prst_q[1]) div_q <= 3'd0;
    else            div_q <= div_q + 3'd1;

  // Clock select: trim_p_q only changes while the domain is cleared (div_q = 0).
  assign clk_taps = {div_q, osc};        // osc, osc/2, osc/4, osc/8
  assign clk_p    = clk_taps[trim_p_q];

  // ---------------------------------------------------------------------------------------
  // Oscillator domain (clk_p = osc / P): oscillator counter, estimation window, LUT
  // ---------------------------------------------------------------------------------------
  logic [1:0]  orst_q;
  logic        orst_n;
  logic [15:0] fr_s1, fr_s2, fr_bin;
  typedef enum logic [2:0] {O_OPEN, O_EST, O_RUNO, O_RUNR, O_END} ostate_t;
  ostate_t     ostate;
  logic [15:0] cnt_o_nx, fr0, k, m_len;
  logic [3:0]  k_p;
  logic        k_b;
  logic signed [6:0] k_g;
  logic [JTS_LUT_W-1:0] lut;
  logic        lut_valid, lut_on_ref;
  logic [JTS_LUT_STOP_W-1:0] lut_stop;
  logic [1:0]  oend_s;
  logic [15:0] nref_nx;
  logic        o_end;

  always_ff @(posedge clk_p or posedge osc_clr_q)
    if (osc_clr_q) orst_q <= 2'b00;
    else           orst_q <= {orst_q[0], 1'b1};

  assign orst_n = orst_q[1];

  // crossing ref -> osc: the reference counter in Gray code, two flops; no reset: it is clocked
  // twice (by the release synchroniser's edges) before the first oscillator-domain edge reads it.
  always_ff @(posedge clk_p) begin
    fr_s1 <= cnt_r_g;
    fr_s2 <= fr_s1;
  end

  assign fr_bin   = ungray(fr_s2);
  assign k        = fr_bin - fr0;       // K when the estimation window ends
  assign cnt_o_nx = sat_inc(cnt_o);
  // M = {2, 3}[h] << (2 + TRIM_M[3:1]): 8 .. 1536
  assign m_len    = (trim_m_q[0] ? 16'd3 : 16'd2) << (4'd2 + {1'b0, trim_m_q[3:1]});

  // K's leading one p (0 when K < 2), the bit below it, and g = p - 3 - TRIM_M[3:1]: the LUT's
  // index with TRIM_P and h = TRIM_M[0] (design review F4).
  always_comb begin
    k_p = 4'd0;
    for (int i = 1; i < 16; i++)
      if (k[i]) k_p = 4'(i);
    k_b = (k_p != 4'd0) ? k[k_p - 4'd1] : 1'b0;
  end

  assign k_g = $signed({3'b000, k_p}) - $signed({4'b0000, trim_m_q[3:1]}) - 7'sd3;

  assign lut        = jts_fdc_lut(trim_p_q, k_g, trim_m_q[0], k_b);
  assign lut_valid  = lut[JTS_LUT_W-1] && (k_p != 4'd0);
  assign lut_on_ref = lut[JTS_LUT_W-2];
  assign lut_stop   = lut[JTS_LUT_STOP_W-1:0];

  // crossing ref -> osc: oend_q through two flops on clk_p
  always_ff @(posedge clk_p or negedge orst_n)
    if (!orst_n) oend_s <= 2'b00;
    else         oend_s <= {oend_s[0], oend_q};

  // The window on oscillator edges ends on this edge: at the estimation's last edge if the entry
  // names the oscillator and its stop count is already reached, else when cnt_o reaches it, or
  // (O_RUNR) on the first edge after the reference side handed the window over.
  assign o_end = (ostate == O_EST)  ? ((cnt_o_nx == m_len) && lut_valid && !lut_on_ref
                                        && (cnt_o_nx >= 16'(lut_stop)))
               : (ostate == O_RUNO) ? (cnt_o_nx >= 16'(stop_q))
               : (ostate == O_RUNR) ? oend_s[1]
               : 1'b0;

  assign nref_nx = fr_bin - fr0;          // reference cycles in the oscillator-side window

  always_ff @(posedge clk_p or negedge orst_n)
    if (!orst_n) begin
      ostate    <= O_OPEN;
      started_o <= 1'b0;
      refreq_o  <= 1'b0;
      asap_o    <= 1'b0;
      odone_o   <= 1'b0;
      oerr_o    <= 1'b0;
      cnt_o     <= '0;
      cnt_o_g   <= '0;
      fr0       <= '0;
      stop_q    <= '0;
      n_ref_o   <= '0;
    end else begin
      if (ostate == O_EST || ostate == O_RUNO || ostate == O_RUNR) begin
        cnt_o   <= cnt_o_nx;             // N_OSC: frozen in O_END
        cnt_o_g <= gray(cnt_o_nx);
      end
      if (ostate == O_EST && cnt_o_nx == m_len)
        stop_q <= lut_stop;              // K = k on this edge: the LUT decides

      if (o_end) begin
        if (fr_bin == CNT_MAX) begin     // reference counter saturated: no result
          oerr_o   <= 1'b1;
          ostate   <= O_END;
        end else if (nref_nx >= cnt_o_nx || ostate == O_RUNR) begin
          n_ref_o  <= nref_nx;           // the window on oscillator edges ends here
          odone_o  <= 1'b1;
          ostate   <= O_END;
        end else begin                   // the reference counted fewer: it is the slower
          refreq_o <= 1'b1;              // clock, so the window ends on its next edge instead
          asap_o   <= 1'b1;              // (asap_o is settled before refreq_s is seen)
          ostate   <= O_RUNR;
        end
      end else
        case (ostate)
          O_OPEN: begin                  // oscillator-side windows open on this edge
            started_o <= 1'b1;
            fr0       <= fr_bin;
            ostate    <= O_EST;
          end

          O_EST:                         // estimation window: the first M prescaled cycles
            if (cnt_o_nx == m_len) begin
              if (!lut_valid) begin
                oerr_o   <= 1'b1;
                ostate   <= O_END;
              end else if (lut_on_ref) begin
                refreq_o <= 1'b1;        // stop_q is settled before refreq_s is seen
                ostate   <= O_RUNR;
              end else begin
                ostate   <= O_RUNO;      // window on oscillator edges
              end
            end

          O_RUNR:                        // window on reference edges: keep counting
            if (cnt_o_nx == CNT_MAX) begin
              oerr_o <= 1'b1;
              ostate <= O_END;
            end

          default: ;                     // O_RUNO: counting; O_END: cnt_o and n_ref_o hold
        endcase
    end

endmodule
