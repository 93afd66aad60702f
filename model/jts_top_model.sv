// jts_top_model: a model of the whole jalthermosc macro (jts_top) for the microcontroller's SoC
// simulation, with the macro's digital pins (the architecture, section "Macro pins (jts_top)"; the
// supplies VDD and VSS aside: the supply is the real vdd below).
//
// What it is: the real-number model of the analog part (model/jts_osc_model.sv: switch, header,
// SCCF ring and level shifter as the converter sees them, OSC a square wave at
//   ln f = a + b / T + c ln T + e T + d (VDD - 1.8 V)
// with the corner's fitted coefficients) driving the converter's own RTL (rtl/jts_fdc.sv, the same
// source that the flow builds and that the macro bench runs in ngspice), HOLD wired from the
// converter to the ring inside, as in jts_top. OSC is low while EN or HOLD is low, and the ring
// starts PHASE / f after HOLD rises. The die is set by parameters: CORNER (the process: 0 ss_cold,
// 1 tt, 2 ff_hot, each with its own coefficients) and SCALE (f multiplied, 1.0 for the corner's
// nominal die). Temperature and supply are the variables temp_c and vdd (from TEMP_C and VDD_V),
// which a bench may set through the hierarchy at any time (u_sensor.temp_c = 60.0); the ring takes
// them at each half period. freq_hz() returns the model's frequency of OSC at that moment.
//
// What it does not model (the real-number model's header says the same): the wake-up's settling
// (the ring starts at its final frequency; the transistor benches show VREG within 1 % in 0.13 ms
// and the first period within 1 % of the final one by 0.3 ms, before the converter takes START 1 ms
// after EN), noise (each period is exact), mismatch (SCALE stands in for a die's offset; the slope
// is the corner's nominal one), supply current and power-down leakage, the analog part's decay
// when EN falls (OSC stops at once), and gate delays (the RTL's registers switch in zero time, not
// as the routed netlist does). The model's frequency against the transistors is bench model's
// (model_agreement); this module adds only the wiring.
//
// Reset at time zero: hold RST_N low across a few rising CLK_REF edges before RST_N and EN are both
// high, as the bench does (four). With the converter of 9d0ffb5, whose resets are asynchronous, a
// signal that starts low at time 0 gives them no edge, and its reference side stayed unknown until
// the reset synchroniser had clocked (the design failure notes, the SoC model's reset at time zero);
// the rebuilt converter of 572e8b0 converted without those edges in a scratch merge.
//
// Its bench: tb/jts_top_model_tb.sv (bench fdc, run jts_top_model_tb) runs a firmware sequence on
// each corner's nominal die at 10, 35 and 60 C with the trim rule's words and checks that
// f = P N_OSC / N_REF x 32768 Hz lies within one count of freq_hz().
`timescale 1ns / 1ps

module jts_top_model #(
  parameter int  CORNER = 1,      // the die's process: 0 ss_cold, 1 tt, 2 ff_hot
  parameter real SCALE  = 1.0,    // f multiplied: 1.0 for the corner's nominal die
  parameter real TEMP_C = 27.0,   // temperature at time 0, C (temp_c)
  parameter real VDD_V  = 1.8,    // supply at time 0, V (vdd)
  parameter real PHASE  = 0.0     // 0 <= PHASE < 1: the first OSC edge PHASE / f after HOLD rises
) (
  input  logic        CLK_REF,    // 32.768 kHz reference
  input  logic        RST_N,      // asynchronous reset of the converter, active low
  input  logic        EN,         // 1: analog part powered; 0: powered down, converter cleared
  input  logic        START,      // rising edge requests one conversion
  input  logic [1:0]  TRIM_P,     // prescaler P = 2^TRIM_P
  input  logic [3:0]  TRIM_M,     // window M = {1, 1.5}[TRIM_M[0]] x 2^(3 + TRIM_M[3:1])
  output logic        BUSY,
  output logic        DONE,
  output logic        ERR,
  output logic [15:0] N_OSC,      // f = P N_OSC / N_REF x 32768 Hz
  output logic [15:0] N_REF,
  output logic        OSC         // the level-shifted oscillator, for test
);

  real  temp_c = TEMP_C;          // C; may be set through the hierarchy
  real  vdd    = VDD_V;           // V; may be set through the hierarchy
  logic hold;                     // the converter's HOLD to the ring, inside the macro

  jts_osc_model u_osc (
    .en(EN), .hold(hold), .corner(CORNER), .temp_c(temp_c), .vdd(vdd), .scale(SCALE),
    .phase(PHASE), .osc(OSC)
  );

  jts_fdc u_fdc (
    .clk_ref(CLK_REF), .rst_n(RST_N), .en(EN), .start(START), .trim_p(TRIM_P), .trim_m(TRIM_M),
    .osc(OSC), .hold(hold), .busy(BUSY), .done(DONE), .err(ERR), .n_osc(N_OSC), .n_ref(N_REF)
  );

  // The model's frequency of OSC now (Hz), at temp_c and vdd: what the counts should give.
  function automatic real freq_hz();
    return SCALE * u_osc.freq_hz(CORNER, temp_c, vdd);
  endfunction

endmodule
