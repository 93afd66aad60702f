// jts_fdc_lut.svh: the converter's constant look-up table. FIRST HAND TABLE.
// Its entries follow the rule below, worked out with a scratch calculation
// that is not part of the project; no model stands behind them. The LUT generator (later work:
// the stop count from the model's N_fast(T) per process class, checked at both temperature ends
// for every trim) replaces this file, and its output will name the generator in its first lines.
//
// Included inside module jts_fdc (rtl/jts_fdc.sv).
//
// Index (the converter computes it; the function's signature is the generator's too).
// K = reference cycles counted in the estimation window of M prescaled oscillator cycles,
// K >= 2. p = position of K's leading one, b = K[p-1] (the two most significant valid bits),
// h = TRIM_M[0] (M's half step), tp = TRIM_P (the die's process class: design review F4), and
//   g = p - 3 - TRIM_M[3:1]   (signed),
// so that a bin (g, h, b) holds one band of r = f_osc / (P f_ref) whatever TRIM_M[3:1] is.
// Entry. {valid, slow_is_ref, stop[9:0]}: which counter's edges define the measured window (the
// slower one) and the count it must reach for the window to end; valid = 0 gives ERR.
//
// Rule of this hand table. With r = f_osc / (P f_ref) (prescaled oscillator over reference):
//   r = M / K_true and K_true lies in (K - 1, K + 1), so a bin (p, b) holds
//   r in ( M / (K_hi + 1), M / (K_lo - 1) ),  K_lo = 2^p + b 2^(p-1),  K_hi = K_lo + 2^(p-1) - 1.
//   The bin depends on M only through g and h; where the count quantisation of K depends on M
//   as well, r_lo and r_hi are the extremes over every TRIM_M[3:1] that reaches the same (g, h, b).
//   Target N_fast = 300 counts of the counter that is not the window's (0.1 C at S = 3.3 %/C),
//   always met at the bin's conservative edge:
//     r_hi < 1 : window on oscillator edges, stop = ceil(300 r_hi)   (N_REF >= 300)
//     else     : window on reference edges,  stop = ceil(300 / r_lo)  (N_OSC >= 300)
//   One target for every process class: this hand table gives every TRIM_P the same rows (tp is
//   not read). The generator gives each TRIM_P its own rows.
//   Rows g = -7 .. 6 are valid (prescaled oscillator about 0.26 kHz to 12.6 MHz); outside them
//   the frequency is far outside any trim's range (dead or runaway oscillator): ERR.
// Worst measured-window length of this table over every bin a frequency can fall in (the
// estimation window M / f_p runs inside it; add about 4 reference cycles of handshakes):
//   prescaled oscillator 140-200 kHz: 3.5 ms; 100 kHz: 4.6 ms; 60-87 kHz: 6.9 ms;
//   40-50 kHz: 9.2 ms; 1-8 kHz: 9.5 to 10.0 ms; 12-33 kHz: 12.0 to 13.7 ms (300 reference counts
//   alone take 9.2 ms, and a bin spans a factor of up to 1.5). The specification's 10 ms holds
//   near f_ref only with the smaller N_fast that S(T) allows there: the generator's work.

localparam int JTS_LUT_STOP_W = 10;
localparam int JTS_LUT_W      = JTS_LUT_STOP_W + 2;

// Entry makers: window on reference edges (the reference is the slower clock) or on
// oscillator edges (the prescaled oscillator is the slower clock).
function automatic logic [JTS_LUT_W-1:0] on_ref(input int stop);
  return {1'b1, 1'b1, JTS_LUT_STOP_W'(stop)};
endfunction

function automatic logic [JTS_LUT_W-1:0] on_osc(input int stop);
  return {1'b1, 1'b0, JTS_LUT_STOP_W'(stop)};
endfunction

function automatic logic [JTS_LUT_W-1:0] jts_lut_pick(
    input logic h, input logic b,
    input logic [JTS_LUT_W-1:0] h0b0, input logic [JTS_LUT_W-1:0] h0b1,
    input logic [JTS_LUT_W-1:0] h1b0, input logic [JTS_LUT_W-1:0] h1b1);
  case ({h, b})
    2'b00:   return h0b0;
    2'b01:   return h0b1;
    2'b10:   return h1b0;
    default: return h1b1;
  endcase
endfunction

function automatic logic [JTS_LUT_W-1:0] jts_fdc_lut(
    input logic [1:0] tp, input logic signed [6:0] g, input logic h, input logic b);
  logic [JTS_LUT_W-1:0]     r;
  r = '0;                                       // invalid: ERR
  case (g)
    //                          h=0 b=0      h=0 b=1      h=1 b=0      h=1 b=1      r = f_p / f_ref
    -7: r = jts_lut_pick(h, b, on_ref(  4), on_ref(  5), on_ref(  3), on_ref(  4));  // 64 .. 384
    -6: r = jts_lut_pick(h, b, on_ref(  8), on_ref( 10), on_ref(  5), on_ref(  7));  // 32 .. 192
    -5: r = jts_lut_pick(h, b, on_ref( 15), on_ref( 19), on_ref( 10), on_ref( 13));  // 16 .. 96
    -4: r = jts_lut_pick(h, b, on_ref( 29), on_ref( 38), on_ref( 19), on_ref( 25));  // 8 .. 48
    -3: r = jts_lut_pick(h, b, on_ref( 57), on_ref( 75), on_ref( 38), on_ref( 50));  // 4 .. 24
    -2: r = jts_lut_pick(h, b, on_ref(113), on_ref(150), on_ref( 75), on_ref(100));  // 2 .. 12
    -1: r = jts_lut_pick(h, b, on_ref(225), on_ref(300), on_ref(150), on_ref(200));  // 1 .. 4
     0: r = jts_lut_pick(h, b, on_ref(450), on_osc(219), on_ref(300), on_ref(400));  // 0.5 .. 1.71
     1: r = jts_lut_pick(h, b, on_osc(160), on_osc(105), on_osc(240), on_osc(157));  // 0.25 .. 0.8
     2: r = jts_lut_pick(h, b, on_osc( 78), on_osc( 52), on_osc(117), on_osc( 77));  // 0.125 .. 0.39
     3: r = jts_lut_pick(h, b, on_osc( 39), on_osc( 26), on_osc( 58), on_osc( 38));  // 0.0625 .. 0.19
     4: r = jts_lut_pick(h, b, on_osc( 19), on_osc( 13), on_osc( 29), on_osc( 19));  // 0.031 .. 0.095
     5: r = jts_lut_pick(h, b, on_osc( 10), on_osc(  7), on_osc( 15), on_osc( 10));  // 0.016 .. 0.047
     6: r = jts_lut_pick(h, b, on_osc(  5), on_osc(  4), on_osc(  8), on_osc(  5));  // 0.008 .. 0.024
    default: r = '0;
  endcase
  return r;
endfunction
