// jts_top_model_tb: the SoC model of the macro (model/jts_top_model.sv) read as firmware reads it,
// at each corner's nominal die (ss_cold at 1.6 V, tt at 1.8 V, ff_hot at 2.0 V; SCALE 1.0) at 10,
// 35 and 60 C. For each die and temperature, firmware's sequence on the macro's pins: RST_N high
// (once, after four reference edges with RST_N low), EN high, TRIM_P and TRIM_M set to the trim rule's words for that die, START raised, wait
// until BUSY is high, START lowered, wait until BUSY is low, then DONE, ERR, N_OSC and N_REF read;
// EN low again before the next temperature. Checks, each counted:
//   - the trim words were given (+trim_p_C=N +trim_m_C=N for corner index C, as bench fdc's runner
//     passes them: the trim rule, jts/lut.py with rtl/jts_fdc_trim.json, on the model's readings of
//     that die at 10 and 60 C) and lie in a conversion row's range;
//   - BUSY, DONE and ERR are 0 (not X) after the power-on reset;
//   - BUSY rises within BUSY_RISE_MS of START, with DONE and ERR low then;
//   - BUSY falls within BUSY_FALL_MS of its rise;
//   - DONE high and ERR low after BUSY falls, N_OSC and N_REF above 0;
//   - f = P N_OSC / N_REF x 32768 Hz within one count of the model's own frequency (freq_hz):
//     N_fast |f / f_model - 1| <= 1, N_fast = max(N_OSC, N_REF);
//   - every die ended its sequence within RUN_MS of simulated time.
// A wait that times out is a failed check and ends that conversion (EN low, next temperature), so
// the bench never hangs. Every failed check prints a line starting "FAIL "; each conversion prints
// a line starting "soc ". The two last lines are "checks = N" and "failures = N". No random draw:
// the ring's starting phases and EN's offsets against the reference are fixed numbers.
//
// Bench fdc (benches/fdc.py) compiles and runs it:
//   iverilog -g2012 -I rtl -I model -o top.vvp tb/jts_top_model_tb.sv model/jts_top_model.sv \
//     rtl/jts_fdc.sv model/jts_osc_model.sv
//   vvp -n top.vvp +trim_p_0=P +trim_m_0=M +trim_p_1=P +trim_m_1=M +trim_p_2=P +trim_m_2=M
`timescale 1ns / 1ps

module jts_top_model_tb;

  localparam real F_REF        = 32768.0;
  localparam real T_REF_NS     = 1.0e9 / F_REF;
  localparam int  N_DIES       = 3;       // the model's corners 0 ss_cold, 1 tt, 2 ff_hot
  localparam int  N_TEMPS      = 3;
  localparam real BUSY_RISE_MS = 2.0;     // the wake (34 reference cycles, 1.04 ms) and the take
  localparam real BUSY_FALL_MS = 20.0;    // twice the conversion_time row's 10 ms
  localparam real RUN_MS       = N_TEMPS * (BUSY_RISE_MS + BUSY_FALL_MS + 1.0) + 1.0;

  function automatic real temp_of(input int k);   // the firmware's temperatures, C
    case (k)
      0: return 10.0;
      1: return 35.0;
      default: return 60.0;
    endcase
  endfunction

  logic clk_ref = 1'b0;
  always #(T_REF_NS / 2.0) clk_ref = ~clk_ref;

  int checks = 0, failures = 0;
  int finished = 0;                       // dies that ended their sequence

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  genvar gc;
  generate
    for (gc = 0; gc < N_DIES; gc++) begin : die
      localparam real VDD = (gc == 0) ? 1.6 : (gc == 1) ? 1.8 : 2.0;   // the corner's supply
      localparam real PH  = 0.137 + 0.291 * gc;                         // fixed starting phase

      logic        rst_n = 1'b0, en = 1'b0, start = 1'b0;
      logic [1:0]  trim_p = '0;
      logic [3:0]  trim_m = '0;
      logic        busy, done, err, osc;
      logic [15:0] n_osc, n_ref;

      jts_top_model #(.CORNER(gc), .SCALE(1.0), .TEMP_C(10.0), .VDD_V(VDD), .PHASE(PH)) u_top (
        .CLK_REF(clk_ref), .RST_N(rst_n), .EN(en), .START(start), .TRIM_P(trim_p),
        .TRIM_M(trim_m), .BUSY(busy), .DONE(done), .ERR(err), .N_OSC(n_osc), .N_REF(n_ref),
        .OSC(osc)
      );

      initial begin : firmware
        int      tp, tm, n_fast;
        bit      have_p, have_m, rose, fell;
        real     t_c, f, f_model, err_counts;
        realtime t_start, t_busy;
        string   at;

        have_p = $value$plusargs($sformatf("trim_p_%0d=%%d", gc), tp);
        have_m = $value$plusargs($sformatf("trim_m_%0d=%%d", gc), tm);
        check(have_p && have_m, $sformatf("die %0d: no +trim_p_%0d / +trim_m_%0d (the trim rule's words)",
                                          gc, gc, gc));
        if (have_p && have_m) begin
          check(tp >= 0 && tp <= 2 && tm >= 0 && tm <= 15,
                $sformatf("die %0d: TRIM_P %0d, TRIM_M %0d: not a conversion row's words", gc, tp, tm));
          // Power-on reset across reference edges: RST_N and EN start low at time 0 with no edge,
          // so the RTL's asynchronous resets clear it only through the reset synchroniser's
          // clock (the design failure notes, the SoC model's reset at time zero).
          repeat (4) @(posedge clk_ref);
          #(T_REF_NS / 4.0) rst_n = 1'b1;
          check(busy === 1'b0 && done === 1'b0 && err === 1'b0,
                $sformatf("die %0d: BUSY %b, DONE %b, ERR %b after the power-on reset", gc, busy, done, err));
          for (int k = 0; k < N_TEMPS; k++) begin
            t_c = temp_of(k);
            at  = $sformatf("die %0d at %.0f C", gc, t_c);
            u_top.temp_c = t_c;
            #(T_REF_NS * (0.13 + 0.29 * k + 0.05 * gc));    // EN off the reference's edges
            en     = 1'b1;
            trim_p = tp[1:0];
            trim_m = tm[3:0];
            #100 start = 1'b1;
            t_start = $realtime;
            rose = 1'b0;
            fork
              begin wait (busy); rose = 1'b1; end
              #(BUSY_RISE_MS * 1.0e6);
            join_any
            disable fork;
            check(rose, $sformatf("%s: BUSY did not rise within %.1f ms of START", at, BUSY_RISE_MS));
            if (rose) begin
              t_busy = $realtime;
              check(!done && !err, $sformatf("%s: DONE %b, ERR %b when BUSY rose", at, done, err));
              start = 1'b0;
              fell = 1'b0;
              fork
                begin wait (!busy); fell = 1'b1; end
                #(BUSY_FALL_MS * 1.0e6);
              join_any
              disable fork;
              check(fell, $sformatf("%s: BUSY did not fall within %.1f ms", at, BUSY_FALL_MS));
              if (fell) begin
                #1;                                         // outputs are registers: settled
                check(done && !err, $sformatf("%s: DONE %b, ERR %b after BUSY fell", at, done, err));
                check(n_osc > 0 && n_ref > 0,
                      $sformatf("%s: N_OSC %0d, N_REF %0d", at, n_osc, n_ref));
                if (n_osc > 0 && n_ref > 0) begin
                  f          = (1 << tp) * real'(n_osc) / real'(n_ref) * F_REF;
                  f_model    = u_top.freq_hz();
                  n_fast     = (n_osc > n_ref) ? n_osc : n_ref;
                  err_counts = n_fast * ((f > f_model) ? f / f_model - 1.0 : 1.0 - f / f_model);
                  $display("soc %s: TRIM_P %0d TRIM_M %0d N_OSC %0d N_REF %0d f %.3f Hz model %.3f Hz error %.4f counts, BUSY %.3f ms",
                           at, tp, tm, n_osc, n_ref, f, f_model, err_counts,
                           ($realtime - t_busy) * 1.0e-6);
                  check(err_counts <= 1.0,
                        $sformatf("%s: f %.3f Hz from the counts against the model's %.3f Hz: %.4f counts (N_fast %0d)",
                                  at, f, f_model, err_counts, n_fast));
                end
              end
            end
            start = 1'b0;
            en    = 1'b0;                                   // power down before the next reading
            repeat (4) @(posedge clk_ref);
          end
        end
        finished++;
      end
    end
  endgenerate

  initial begin
    fork
      wait (finished == N_DIES);
      #(RUN_MS * 1.0e6);
    join_any
    disable fork;
    check(finished == N_DIES, $sformatf("%0d of %0d dies ended their sequence within %.0f ms",
                                        finished, N_DIES, RUN_MS));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
