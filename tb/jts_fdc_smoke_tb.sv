// jts_fdc_smoke_tb: a smoke bench for the converter (rtl/jts_fdc.sv) in Icarus.
// One conversion at each of a few oscillator frequencies on both sides of 32.768 kHz (after the
// prescaler), with START raised during the wake sequence, and one case that must end in ERR
// (K < 2). It prints what it sees and judges nothing: the self-checking bench and the reset test
// are separate, later benches.
//
//   iverilog -g2012 -I rtl -o build/fdc/jts_fdc_smoke_tb.vvp tb/jts_fdc_smoke_tb.sv rtl/jts_fdc.sv
//   vvp -n build/fdc/jts_fdc_smoke_tb.vvp
//
// Columns: f_osc, P, M; N_OSC, N_REF; f from the counts (P N_OSC / N_REF x 32768 Hz) and its
// error; the window's counter (ref or osc, read inside the converter) and the other counter's
// error in counts against the exact ratio (R5: under one count); EN to HOLD and EN to BUSY in
// reference periods; BUSY to DONE in ms.
`timescale 1ns / 1ps

module jts_fdc_smoke_tb;

  localparam real F_REF = 32768.0;
  localparam real T_REF = 1.0e9 / F_REF;            // ns

  logic        clk_ref = 1'b0, rst_n = 1'b0, en = 1'b0, start = 1'b0, osc = 1'b0;
  logic [1:0]  trim_p = '0;
  logic [3:0]  trim_m = '0;
  logic        hold, busy, done, err;
  logic [15:0] n_osc, n_ref;

  jts_fdc dut (
    .clk_ref, .rst_n, .en, .start, .trim_p, .trim_m, .osc,
    .hold, .busy, .done, .err, .n_osc, .n_ref
  );

  always #(T_REF / 2.0) clk_ref = ~clk_ref;

  // Stand-in ring: runs while EN and HOLD are high, from a start phase set per conversion.
  real f_osc   = 100.0e3;
  real ph_osc  = 0.0;                               // first half period, as a fraction
  always begin
    if (en && hold) begin
      #(ph_osc * 0.5e9 / f_osc);
      while (en && hold) begin
        osc = ~osc;
        #(0.5e9 / f_osc);
      end
    end else begin
      osc = 1'b0;
      @(en or hold);
    end
  end

  // Which counter's edges ended the window (seen inside the converter).
  logic on_ref;
  always @(posedge dut.refreq_o) on_ref = 1'b1;

  int seed = 20261221;
  int n_run = 0;

  task automatic convert(input real f, input int tp, input int tm);
    real    t_en, t_hold, t_busy, t_end, p, m, r, f_meas, e_cnt;
    string  side;
    f_osc  = f;
    ph_osc = 0.05 + 0.9 * ($urandom(seed) % 1000) / 1000.0;
    seed   = seed + 7919;
    trim_p = tp[1:0];
    trim_m = tm[3:0];
    on_ref = 1'b0;
    en     = 1'b0;
    #(T_REF * (3.0 + ($urandom(seed) % 1000) / 1000.0));   // EN at a random reference phase
    en     = 1'b1;
    t_en   = $realtime;
    #(T_REF * 2.0);
    start  = 1'b1;                                  // raised during the wake sequence
    fork
      begin wait (hold); t_hold = $realtime; end
      #(T_REF * 10.0);
    join_any
    disable fork;
    fork
      wait (busy || err);
      #(T_REF * 60.0);
    join_any
    disable fork;
    t_busy = $realtime;
    start  = 1'b0;
    fork
      wait (done || err);
      #(100.0e6);
    join_any
    disable fork;
    t_end  = $realtime;
    p      = 2.0 ** tp;
    m      = ((tm % 2) ? 1.5 : 1.0) * 2.0 ** (3 + tm / 2);
    r      = f / p / F_REF;
    n_run++;
    if (done && n_ref != 0) begin
      f_meas = p * n_osc / n_ref * F_REF;
      if (on_ref) begin side = "ref"; e_cnt = n_osc - n_ref * r; end
      else        begin side = "osc"; e_cnt = n_ref - n_osc / r; end
      $display("%2d f=%9.1f Hz P=%0d M=%4.0f  N_OSC=%5d N_REF=%5d  f=%11.3f Hz (%+8.4f %%)  window=%s err=%+6.3f counts  HOLD %4.2f BUSY %5.2f Tref  conv %6.3f ms",
               n_run, f, p, m, n_osc, n_ref, f_meas, 100.0 * (f_meas / f - 1.0), side, e_cnt,
               (t_hold - t_en) / T_REF, (t_busy - t_en) / T_REF, (t_end - t_busy) * 1.0e-6);
    end else begin
      $display("%2d f=%9.1f Hz P=%0d M=%4.0f  DONE=%b ERR=%b BUSY=%b  N_OSC=%5d N_REF=%5d  (K expected %.2f)  HOLD %4.2f BUSY %5.2f Tref  end %6.3f ms",
               n_run, f, p, m, done, err, busy, n_osc, n_ref, m / r,
               (t_hold - t_en) / T_REF, (t_busy - t_en) / T_REF, (t_end - t_busy) * 1.0e-6);
    end
  endtask

  initial begin
    #(T_REF * 1.3);
    rst_n = 1'b1;
    //        f_osc     TRIM_P  TRIM_M = {TRIM_M[3:1], half}
    convert(   8.0e3,   0,      4'b0000);   // M = 8     r = 0.24
    convert(  20.0e3,   0,      4'b0000);   // M = 8     r = 0.61
    convert(  30.0e3,   0,      4'b0000);   // M = 8     r = 0.92
    convert(  33.0e3,   0,      4'b0000);   // M = 8     r = 1.01
    convert(  45.0e3,   0,      4'b0010);   // M = 16    r = 1.37
    convert( 140.0e3,   0,      4'b0100);   // M = 32    r = 4.27
    convert( 140.0e3,   2,      4'b0000);   // M = 8     r = 1.07 (P = 4)
    convert(   1.0e6,   3,      4'b0100);   // M = 32    r = 3.81 (P = 8)
    convert(   3.0e6,   3,      4'b0111);   // M = 96    r = 11.4 (P = 8)
    convert(   3.0e6,   0,      4'b1101);   // M = 768   r = 91.6
    convert(   1.0e6,   0,      4'b0000);   // M = 8     K < 2: ERR expected
    $finish;
  end

endmodule
