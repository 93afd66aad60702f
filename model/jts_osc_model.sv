// jts_osc_model: the real-number model of jalthermosc's analog part (switch, header, SCCF ring and
// level shifter) as the converter sees it: OSC, a square wave at the oscillator's frequency.
//
//   ln f = a + b / T + c ln T + e T + d (VDD - 1.8 V),   T = temp_c + 273.15 K,
//
// one coefficient set {a, b, c, e, d} a corner (the corner's process and passives), fitted by
// `make model` (model/fit.py) to the transistor frequencies of the corner's benches at 5, 20, 35,
// 50 and 65 C at the corner's supply, d from 1.6, 1.8 and 2.0 V at 35 C (the architecture,
// "Budgets", model agreement; the design review, G4: a fourth temperature term, since
// a + b / T + c ln T alone misses S by 2-4 % at the ends). The coefficients are generated:
// model/jts_osc_coeffs.svh. Bench `model` checks f and S = d ln f / dT against the transistors at 0,
// 27 and 70 C at every corner.
//
// Timing. OSC is low while EN or HOLD is low (the ring held, the shifter's output forced low).
// After HOLD rises, the first rising edge comes phase / f later, and then OSC toggles every half
// period. Each half period is taken from f at that moment (temp_c, vdd and scale may move between
// conversions; the equation is evaluated again only when one of them has moved, which gives the
// same f: 300 conversions of bench resolution at ff_hot took 14.3 s of vvp with the equation at
// every edge, 5.9 s so, with the same counts), and edge times are kept as real time so that
// rounding to the time precision does not accumulate. Not modelled: the wake-up's settling (the
// transistor benches bound it: VREG within 1 % in 0.13 ms, the first period within 1 % of the
// final one by 0.3 ms, long before the converter takes START 1 ms after EN), noise and mismatch
// (scale stands in for a die's offset).
`timescale 1ns / 1ps

module jts_osc_model (
  input  logic en,      // 0: powered down, OSC low
  input  logic hold,    // 0: ring held, OSC low; rising: OSC starts
  input  int   corner,  // 0 ss_cold, 1 tt, 2 ff_hot
  input  real  temp_c,  // temperature, C
  input  real  vdd,     // supply, V
  input  real  scale,   // multiplies f: 1.0 for the corner's nominal die
  input  real  phase,   // 0 <= phase < 1: the first rising edge phase / f after HOLD rises
  output logic osc
);

  `include "jts_osc_coeffs.svh"

  // The model's equation: the oscillator's frequency at the corner, before scale.
  function automatic real freq_hz(input int c, input real t_c, input real v);
    real t_k;
    if (c < 0 || c >= JTS_OSC_CORNERS) begin
      $error("jts_osc_model: corner %0d is not one of 0 .. %0d", c, JTS_OSC_CORNERS - 1);
      $fatal(1);
    end
    t_k = t_c + 273.15;
    return $exp(JTS_OSC_A(c) + JTS_OSC_B(c) / t_k + JTS_OSC_C(c) * $ln(t_k) + JTS_OSC_E(c) * t_k
                + JTS_OSC_D(c) * (v - 1.8));
  endfunction

  int run_id;   // counts starts and stops of the ring: a run ends when it is no longer the latest

  initial begin
    osc    = 1'b0;
    run_id = 0;
  end

  // Power-down and hold stop OSC at once.
  always @(negedge en or negedge hold) begin
    osc    = 1'b0;
    run_id = run_id + 1;
  end

  // One run of the ring, from its start until it is no longer the latest (a stop or a later start
  // ends it at its next wake-up). Automatic: each run keeps its own id, frequency and edge time.
  task automatic ring_run(input int id);
    real f, next_ns;   // the frequency now; the time of the next edge, ns
    real t_at, v_at, s_at;   // the inputs that f was computed from: it is computed again only
    int  c_at;               // when one of them has moved
    if (!(phase >= 0.0 && phase < 1.0) || !(scale > 0.0)) begin
      $error("jts_osc_model: phase %f must lie in [0, 1) and scale %f above 0", phase, scale);
      $fatal(1);
    end
    c_at    = corner;
    t_at    = temp_c;
    v_at    = vdd;
    s_at    = scale;
    f       = s_at * freq_hz(c_at, t_at, v_at);
    next_ns = $realtime + 1.0e9 * phase / f;
    while (id == run_id) begin
      #(next_ns - $realtime);
      if (id == run_id) begin
        osc     = ~osc;
        if (corner != c_at || temp_c != t_at || vdd != v_at || scale != s_at) begin
          c_at = corner;
          t_at = temp_c;
          v_at = vdd;
          s_at = scale;
          f    = s_at * freq_hz(c_at, t_at, v_at);
        end
        next_ns = next_ns + 0.5e9 / f;
      end
    end
  endtask

  // The ring starts when EN and HOLD are both high (HOLD rises after EN in the macro).
  always @(posedge hold or posedge en) begin
    if (en && hold) begin
      run_id = run_id + 1;
      osc    = 1'b0;
      fork
        ring_run(run_id);   // its own thread: this block waits for the next start at once
      join_none
    end
  end

endmodule
