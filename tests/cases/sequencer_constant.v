// Test netlist with a constant where a tie cell belongs

module sample(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__nand2_1 gate (.A(A), .B(1'b1), .Y(Y));
endmodule
