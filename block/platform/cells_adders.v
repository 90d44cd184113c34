// ----------------------------------------------------------------------------
// cells_adders.v
// Yosys techmap of full adders onto hv_fa_1
// ----------------------------------------------------------------------------

// The library has no half adder, so a bit with a constant input takes
// hv_fa_1 as well and hilomap ties that input.
(* techmap_celltype = "$fa" *)
module _tech_fa (A, B, C, X, Y);
  parameter WIDTH = 1;

  (* force_downto *)
  input  [WIDTH-1:0] A, B, C;
  (* force_downto *)
  output [WIDTH-1:0] X, Y;

  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : slice
      hv_fa_1 adder (.A(A[i]), .B(B[i]), .CI(C[i]), .CO(X[i]), .S(Y[i]));
    end
  endgenerate

endmodule
