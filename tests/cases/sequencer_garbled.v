// Test netlist cut short

module sample(A, B, Y);
  input A;
  input B;
  output Y;
  sky130_fd_sc_hd__nand2_1 gate (.A(A), .B(B) .Y(Y)
