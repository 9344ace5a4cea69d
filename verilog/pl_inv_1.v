// pl_inv_1: inverter
`timescale 1ns / 1ps
`celldefine
module pl_inv_1 (
    input  A,
    output Y
);
  not (Y, A);
endmodule
`endcelldefine
