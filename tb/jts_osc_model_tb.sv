// jts_osc_model_tb: evaluates the real-number model (model/jts_osc_model.sv) at a list of points,
// for the benches that compare it or build on it (bench model, the LUT generator, bench resolution,
// through jts/oscmodel.py). Each line of the file +points=FILE is "corner temp_c vdd". For each
// point it prints
//   point CORNER TEMP_C VDD F_EQ F_RUN
// F_EQ: the model's equation (its function freq_hz); F_RUN: with +periods=N > 0, the frequency of
// the model's OSC itself over N whole periods after HOLD rises (N / their time), else 0. Last line:
// "points N". A file that can't be read, or a line that isn't three numbers, ends in $fatal.
`timescale 1ns / 1ps

module jts_osc_model_tb;

  logic en = 1'b0, hold = 1'b0;
  int   corner = 0;
  real  temp_c = 27.0, vdd = 1.8, scale = 1.0, phase = 0.0;
  logic osc;

  jts_osc_model dut (.en, .hold, .corner, .temp_c, .vdd, .scale, .phase, .osc);

  string   path, line;
  int      fd, n, periods, c, got;
  real     t, v, f_eq, f_run;
  realtime t0;

  initial begin
    if (!$value$plusargs("points=%s", path)) begin
      $error("jts_osc_model_tb: no +points=FILE");
      $fatal(1);
    end
    if (!$value$plusargs("periods=%d", periods)) periods = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $error("jts_osc_model_tb: can't open %s", path);
      $fatal(1);
    end
    n = 0;
    while ($fgets(line, fd)) begin
      if (line.len() <= 1) continue;
      got = $sscanf(line, "%d %f %f", c, t, v);
      if (got != 3) begin
        $error("jts_osc_model_tb: %s: line %0d is not 'corner temp_c vdd': %s", path, n + 1, line);
        $fatal(1);
      end
      corner = c;
      temp_c = t;
      vdd    = v;
      f_eq   = dut.freq_hz(c, t, v);
      f_run  = 0.0;
      if (periods > 0) begin
        en = 1'b1;
        #10;
        hold = 1'b1;
        @(posedge osc) t0 = $realtime;
        repeat (periods) @(posedge osc);
        f_run = periods * 1.0e9 / ($realtime - t0);
        hold = 1'b0;
        en   = 1'b0;
        #10;
      end
      $display("point %0d %.6f %.6f %.12e %.12e", c, t, v, f_eq, f_run);
      n++;
    end
    $display("points %0d", n);
    $finish;
  end

endmodule
