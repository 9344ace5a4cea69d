// Testbench of the generated dual_rail_xor model: complementary and broken rail pairs, and the A to Y delay
`timescale 1ns / 1ps
module dual_rail_tb;
  reg A, A_N, B, B_N;
  wire Y, Y_N;
  realtime start;
  integer index;

  dual_rail_xor dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N));

  task show;
    begin
      #5 $display("STATE %b %b %b %b %b %b", A, A_N, B, B_N, Y, Y_N);
    end
  endtask

  initial begin
    // Complementary pairs
    for (index = 0; index < 4; index = index + 1) begin
      {A, B} = index;
      A_N = ~A;
      B_N = ~B;
      show;
    end

    // Broken pairs
    {A, A_N, B, B_N} = 4'b1101;
    show;
    {A, A_N, B, B_N} = 4'b0001;
    show;
    {A, A_N, B, B_N} = 4'b0111;
    show;

    // A to Y, both edges, with B low
    {A, A_N, B, B_N} = 4'b0101;
    #5 start = $realtime;
    {A, A_N} = 2'b10;
    wait (Y === 1'b1) $display("DELAY rise %0.4f", $realtime - start);
    #5 start = $realtime;
    {A, A_N} = 2'b01;
    wait (Y === 1'b0) $display("DELAY fall %0.4f", $realtime - start);
    #5 $display("DONE");
    $finish;
  end
endmodule
