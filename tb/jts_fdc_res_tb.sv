// jts_fdc_res_tb: conversions of the converter's RTL (rtl/jts_fdc.sv) driven by the real-number
// model (model/jts_osc_model.sv), one a line of the job file +jobs=FILE, for bench resolution
// (benches/resolution.py) and its calibration readings. A job line:
//   corner vdd scale temp_c trim_p trim_m osc_phase ref_delay_ns
// Each job: EN low for 4 reference periods, EN rises ref_delay_ns after a reference edge, the
// model's ring starts when the converter releases HOLD (its first edge osc_phase periods later),
// START rises 40 reference periods after EN (after the wake sequence) and is held until BUSY or ERR
// rises, as firmware does (the architecture, section "Macro pins"); the job ends at DONE or ERR,
// or after +timeout_ms=MS (default 50). It prints
//   conv JOB DONE ERR N_OSC N_REF T_MS
// T_MS from START's rising edge to DONE's (or ERR's); a job with neither prints DONE = ERR = 0 and
// T_MS = -1. Last line: "jobs N". A job line that is not eight numbers ends in $fatal.
`timescale 1ns / 1ps

module jts_fdc_res_tb;

  localparam real F_REF      = 32768.0;
  localparam real T_REF_NS   = 1.0e9 / F_REF;

  logic        clk_ref = 1'b0, rst_n = 1'b0, en = 1'b0, start = 1'b0;
  logic [1:0]  trim_p = '0;
  logic [3:0]  trim_m = '0;
  logic        osc, hold, busy, done, err;
  logic [15:0] n_osc, n_ref;
  int          corner = 0;
  real         temp_c = 27.0, vdd = 1.8, scale = 1.0, phase = 0.0;

  always #(T_REF_NS / 2.0) clk_ref = ~clk_ref;

  jts_osc_model osc_model (.en, .hold, .corner, .temp_c, .vdd, .scale, .phase, .osc);

  jts_fdc dut (.clk_ref, .rst_n, .en, .start, .trim_p, .trim_m, .osc,
               .hold, .busy, .done, .err, .n_osc, .n_ref);

  string   path, line;
  int      fd, n, got, c, tp, tm;
  real     v, sc, t, ph, dly;
  realtime t0, t1;
  real     timeout_ms;

  initial begin
    if (!$value$plusargs("jobs=%s", path)) begin
      $error("jts_fdc_res_tb: no +jobs=FILE");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $error("jts_fdc_res_tb: can't open %s", path);
      $fatal(1);
    end
    if (!$value$plusargs("timeout_ms=%f", timeout_ms)) timeout_ms = 50.0;
    #(T_REF_NS / 4.0) rst_n = 1'b1;
    n = 0;
    while ($fgets(line, fd)) begin
      if (line.len() <= 1) continue;
      got = $sscanf(line, "%d %f %f %f %d %d %f %f", c, v, sc, t, tp, tm, ph, dly);
      if (got != 8) begin
        $error("jts_fdc_res_tb: %s: line %0d is not eight numbers: %s", path, n + 1, line);
        $fatal(1);
      end
      en = 1'b0;
      repeat (4) @(posedge clk_ref);
      corner = c;
      vdd    = v;
      scale  = sc;
      temp_c = t;
      phase  = ph;
      trim_p = tp[1:0];
      trim_m = tm[3:0];
      #(dly) en = 1'b1;
      repeat (40) @(posedge clk_ref);
      #(T_REF_NS * 0.37) start = 1'b1;      // off the reference's edges
      t0 = $realtime;
      fork
        wait (busy || err);
        #(timeout_ms * 1.0e6);
      join_any
      disable fork;
      start = 1'b0;
      fork
        wait (done || err);
        #(timeout_ms * 1.0e6);
      join_any
      disable fork;
      t1 = $realtime;
      if (done || err)
        $display("conv %0d %0d %0d %0d %0d %.6f", n, done, err, n_osc, n_ref, (t1 - t0) * 1.0e-6);
      else
        $display("conv %0d 0 0 0 0 -1", n);
      n++;
    end
    $display("jobs %0d", n);
    $finish;
  end

endmodule
