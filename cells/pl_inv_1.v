// pl_inv_1 functional body
not (Y, A);
