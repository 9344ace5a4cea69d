// pl_mux4_1: written by plhv.verilog (python -m plhv.verilog) from cells/pl_mux4_1.v and lib/plhv_typ_3p30V_25C.lib; regenerate, do not edit.
// Specify delays are cell_rise and cell_fall at input slew index 2 and load index 2 of each arc's tables.
`timescale 1ns / 1ps
`celldefine
module pl_mux4_1 (D0, D1, D2, D3, S0, S1, Y);
  input D0, D1, D2, D3, S0, S1;
  output Y;
  // pl_mux4_1 functional body
  assign Y = S1 ? (S0 ? D3 : D2) : (S0 ? D1 : D0);
  specify
    (D0 => Y) = (0.3071, 0.7267);
    (D1 => Y) = (0.2944, 0.723);
    (D2 => Y) = (0.2688, 0.6592);
    (D3 => Y) = (0.2499, 0.6166);
    (S0 => Y) = (0.3981, 0.8404);
    (S1 => Y) = (0.4176, 0.8053);
  endspecify
endmodule
`endcelldefine
