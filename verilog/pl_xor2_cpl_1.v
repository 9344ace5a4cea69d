// pl_xor2_cpl_1: written by plhv.verilog (python -m plhv.verilog) from cells/pl_xor2_cpl_1.v, lib/plhv_typ_3p30V_25C.lib and lib/railskew.toml; regenerate, do not edit.
// Specify delays are cell_rise and cell_fall at input slew index 2 and load index 2 of each arc's tables.
`timescale 1ns / 1ps
`celldefine
module pl_xor2_cpl_1 (A, A_N, B, B_N, Y, Y_N);
  input A, A_N, B, B_N;
  output Y, Y_N;
  reg Y_state, Y_N_state;
  wire A_broken, B_broken;

  // A pair may be equal for 35 ps, the cell's rail-skew figure, before the outputs go X
  assign #(0.035, 0) A_broken = (A ^ A_N) !== 1'b1;
  assign #(0.035, 0) B_broken = (B ^ B_N) !== 1'b1;

  // An output holds until the later rail of a pair has moved, so its path delay runs from that rail.
  // Nonblocking updates let the path see that rail first. X is left only once it has reached the port,
  // because Icarus gives a pending output event the newest value.
  always @* begin
    if (A_broken | B_broken)
      Y_state <= 1'bx;
    else if ((A ^ A_N) === 1'b1 && (B ^ B_N) === 1'b1 && (Y_state !== 1'bx || Y === 1'bx))
      Y_state <= A ^ B;
  end

  always @* begin
    if (A_broken | B_broken)
      Y_N_state <= 1'bx;
    else if ((A ^ A_N) === 1'b1 && (B ^ B_N) === 1'b1 && (Y_N_state !== 1'bx || Y_N === 1'bx))
      Y_N_state <= ~(A ^ B);
  end

  assign Y = Y_state;
  assign Y_N = Y_N_state;

  specify
    (A => Y) = (0.1591, 0.1155);
    (A_N => Y) = (0.1591, 0.1155);
    (B => Y) = (0.1537, 0.17);
    (B_N => Y) = (0.1537, 0.17);
    (A => Y_N) = (0.1578, 0.1166);
    (A_N => Y_N) = (0.1578, 0.1166);
    (B => Y_N) = (0.154, 0.1683);
    (B_N => Y_N) = (0.154, 0.1683);
  endspecify
endmodule
`endcelldefine
