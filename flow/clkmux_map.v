// jts_fdc: techmap rule for the prescaler's tap mux (flow/synth_clkmux.tcl applies it to the one
// cell that drives clk_p). A 4:1 select of one bit ($bmux, Y = A[S]) becomes one kit clock-path
// mux cell, kept as it is through synthesis; any other shape fails the mapping.
(* techmap_celltype = "$bmux" *)
module _jts_clkmux4 (A, S, Y);
  parameter WIDTH = 0;
  parameter S_WIDTH = 0;
  input  [(WIDTH << S_WIDTH) - 1:0] A;
  input  [S_WIDTH - 1:0] S;
  output [WIDTH - 1:0] Y;
  generate
    if (WIDTH == 1 && S_WIDTH == 2) begin
      (* keep *)
      sky130_fd_sc_hd__mux4_2 clkmux (.A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]),
                                      .S0(S[0]), .S1(S[1]), .X(Y));
    end else begin
      wire _TECHMAP_FAIL_ = 1'b1;
    end
  endgenerate
endmodule
