// jts_osc_standin: a stand-in for the real-number model of the oscillator (model/jts_osc_model.sv),
// with the model's interface, used by the converter's benches until the model lands; it is no
// model of the circuit. Its f(T) is ln-linear between two frequencies per process at 10 and 60 C,
// 1.8 V (the interim readings that benches/macro.py states), with no supply dependence.
`timescale 1ns / 1ps

module jts_osc_model (
  input  logic en,      // 0: OSC low
  input  logic hold,    // 0: ring held, OSC low; after HOLD rises the first rising edge comes phase * period later
  input  int   corner,  // 0 ss_cold, 1 tt, 2 ff_hot (the corner's process and passives)
  input  real  temp_c,  // temperature, C
  input  real  vdd,     // supply, V
  input  real  scale,   // multiplies f (1.0 for the corner's nominal die)
  input  real  phase,   // 0 <= phase < 1
  output logic osc
);

  function automatic real freq_hz(input int corner, input real temp_c, input real vdd);
    real f10, f60;
    case (corner)
      0:       begin f10 = 18.09e3;  f60 = 150.4e3; end
      1:       begin f10 = 61.51e3;  f60 = 365.4e3; end
      default: begin f10 = 182.5e3;  f60 = 763.1e3; end
    endcase
    return f10 * $exp($ln(f60 / f10) * (temp_c - 10.0) / 50.0);
  endfunction

  logic run;
  real  period_ns;

  assign run = en & hold;

  initial osc = 1'b0;

  always begin
    osc = 1'b0;
    wait (run === 1'b1);
    fork : ring
      begin
        period_ns = 1.0e9 / (freq_hz(corner, temp_c, vdd) * scale);
        #(phase * period_ns);
        forever begin
          osc = 1'b1;
          #(period_ns / 2.0);
          osc = 1'b0;
          #(period_ns / 2.0);
          period_ns = 1.0e9 / (freq_hz(corner, temp_c, vdd) * scale);
        end
      end
      wait (run !== 1'b1);
    join_any
    disable ring;
  end

endmodule
