// dual_rail_xor functional body
assign Y = A ^ B;
assign Y_N = ~(A ^ B);
