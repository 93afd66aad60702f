// jts_fdc_cosim: the converter as the macro bench's co-simulation runs it (benches/macro.py
// compiles this file with rtl/jts_fdc.sv into jts_fdc.vvp for ngspice's d_cosim; spice/jts_top.spice
// instantiates it). A bench part, not the product: the converter jts_fdc unchanged, with the same
// ports in the same order, and N_OSC and N_REF passed through latches that are transparent while
// DONE is high. The converter drives N_OSC and N_REF from its counters, which run during a
// conversion and are frozen before DONE rises, so the latched pins equal the converter's whenever
// DONE is high (when they are read) and hold the last such values meanwhile. Without the latches
// the 32 outputs change on every count, and the Icarus co-simulation ran ahead of ngspice's time
// ("time reversal in Icarus Shim VPI") on the rebuilt converter (doc/notes, the co-simulation's
// time reversal).
`timescale 1ns / 1ps

module jts_fdc_cosim (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        en,
  input  logic        start,
  input  logic [1:0]  trim_p,
  input  logic [3:0]  trim_m,
  input  logic        osc,
  output logic        hold,
  output logic        busy,
  output logic        done,
  output logic        err,
  output logic [15:0] n_osc,
  output logic [15:0] n_ref
);

  logic [15:0] n_osc_c, n_ref_c;

  jts_fdc conv (
    .clk_ref, .rst_n, .en, .start, .trim_p, .trim_m, .osc,
    .hold, .busy, .done, .err, .n_osc(n_osc_c), .n_ref(n_ref_c)
  );

  initial begin
    n_osc = '0;
    n_ref = '0;
  end

  always_latch
    if (done) begin
      n_osc = n_osc_c;
      n_ref = n_ref_c;
    end

endmodule
