// tb/lut_handover/jts_fdc_lut.svh: a TEST TABLE for the converter's self-checking bench, never the
// product's (rtl/jts_fdc_lut.svh is). The bench is built a second time with this file first on the
// include path (+handover) so that one path of the converter runs whatever the product table holds:
// the window handed over to reference edges when the entry named the oscillator but the reference
// counted fewer cycles by the stop count. With g = p - 3 - TRIM_M[3:1] and h = TRIM_M[0] (p K's
// leading one, b the bit below it), the bins that hold K = M (g = 0 with h = b, where
// r = f_p / f_ref lies in (M / (M + 1), M / (M - 1)): either clock may be the slower) name the
// oscillator, as every bin whose nominal band lies at or below r = 1 does; the rest name the
// reference. The same build runs the slowest and fastest dies (8 kHz at P = 8, 3 MHz at P = 1)
// through whole conversions, which the product table need not give an entry. Every valid entry stops at 64 counts of its counter (short conversions; the
// resolution is not this table's concern). Rows g = -8 .. 8 are valid. Same signature and entry
// layout as the product table.

localparam int JTS_LUT_STOP_W = 10;
localparam int JTS_LUT_W      = JTS_LUT_STOP_W + 2;

function automatic logic [JTS_LUT_W-1:0] jts_fdc_lut(
    input logic [1:0] tp, input logic [3:0] tm, input logic [3:0] p, input logic b);
  int hi, lo, g, h;
  g = int'(p) - 3 - int'(tm[3:1]);                     // the bin's octave against M's
  h = tm[0];
  if (p == 4'd0 || g < -8 || g > 8) return '0;         // invalid: ERR
  // the band's nominal top r_hi = 2^-g (2 + h) / (2 + b) is at or below 1
  hi = 2 + h;
  lo = (g >= 0) ? (2 + b) << g : 0;
  return {1'b1, (hi <= lo) ? 1'b0 : 1'b1, JTS_LUT_STOP_W'(64)};
endfunction
