assign Y = ~A;
