// Test netlist with a cell that is not in the library

module sample(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__missing_1 gate (.A(A), .Y(Y));
endmodule
