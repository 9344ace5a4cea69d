// pl_buf_2: written by plhv.verilog (python -m plhv.verilog) from cells/pl_buf_2.v and lib/plhv_typ_3p30V_25C.lib; regenerate, do not edit.
// Specify delays are cell_rise and cell_fall at input slew index 2 and load index 2 of each arc's tables.
`timescale 1ns / 1ps
`celldefine
module pl_buf_2 (A, Y);
  input A;
  output Y;
  assign Y = A;

  specify
    (A => Y) = (0.128, 0.1373);
  endspecify
endmodule
`endcelldefine
