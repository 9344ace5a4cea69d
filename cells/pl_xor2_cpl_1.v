// pl_xor2_cpl_1 functional body
assign Y = A ^ B;
assign Y_N = ~(A ^ B);
