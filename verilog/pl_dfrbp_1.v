// pl_dfrbp_1: written by plhv.verilog (python -m plhv.verilog) from cells/pl_dfrbp_1.v and lib/plhv_typ_3p30V_25C.lib; regenerate, do not edit.
// Specify delays are cell_rise and cell_fall at input slew index 2 and load index 2 of each arc's tables.
`timescale 1ns / 1ps
`celldefine
module pl_dfrbp_1 (D, CLK, RESET_B, Q, Q_N);
  input D, CLK, RESET_B;
  output Q, Q_N;
  reg IQ;
  always @(posedge CLK or negedge RESET_B)
    if (!RESET_B)
      IQ <= 1'b0;
    else
      IQ <= D;
  assign Q = IQ;
  assign Q_N = ~IQ;

  specify
    (posedge CLK => (Q +: D)) = (0.4239, 0.422);
    (negedge RESET_B => (Q : 1'b0)) = (0.2574, 0.2574);
    (posedge CLK => (Q_N -: D)) = (0.4103, 0.3893);
    (negedge RESET_B => (Q_N : 1'b1)) = (0.5065, 0.5065);
    $setuphold(posedge CLK, D, 0.0463, 0.1362);
    $recrem(posedge RESET_B, posedge CLK, -0.0817, 0.1136);
    $width(posedge CLK, 0.2246);
    $width(negedge CLK, 0.2793);
    $width(negedge RESET_B, 0.2949);
  endspecify
endmodule
`endcelldefine
