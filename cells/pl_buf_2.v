assign Y = A;
