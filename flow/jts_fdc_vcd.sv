// jts_fdc_vcd: the switching activity of one conversion for the flow bench's power estimate
// (benches/flow.py). A second top module beside the project's conversion bench
// tb/jts_fdc_res_tb.sv (the converter's RTL around the real-number model, one job a line, unchanged):
// it dumps the converter's signals (jts_fdc_res_tb.dut, every level) into +vcd=FILE from START's
// rising edge to DONE's or ERR's, and ends the run there, so that the VCD spans exactly one
// conversion. It prints
//   vcd DONE ERR N_OSC N_REF T_START_NS T_END_NS
// and the job's own line is not reached. A run that never sees START, or sees neither DONE nor ERR
// within +timeout_ms (the conversion bench's own limit), ends without that line.
`timescale 1ns / 1ps

module jts_fdc_vcd;

  string   path;
  realtime t0;

  initial begin
    if (!$value$plusargs("vcd=%s", path)) begin
      $error("jts_fdc_vcd: no +vcd=FILE");
      $fatal(1);
    end
    @(posedge jts_fdc_res_tb.start);
    t0 = $realtime;
    $dumpfile(path);
    $dumpvars(0, jts_fdc_res_tb.dut);
    @(posedge (jts_fdc_res_tb.done || jts_fdc_res_tb.err));
    $display("vcd %0d %0d %0d %0d %.3f %.3f", jts_fdc_res_tb.done, jts_fdc_res_tb.err,
             jts_fdc_res_tb.n_osc, jts_fdc_res_tb.n_ref, t0, $realtime);
    $dumpflush;
    $finish;
  end

endmodule
