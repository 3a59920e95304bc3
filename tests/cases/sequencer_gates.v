// Test netlist for the netlist converter

module sample(CLK, RST_N, A, B, Y, Q);
  input CLK;
  wire CLK;
  input RST_N;
  input A;
  input B;
  output Y;
  output Q;
  wire [1:0] \state ;
  wire \tie$high ;
  sky130_fd_sc_hd__nand2_1 \first$gate  (
    .Y(\state [0]),
    .B(B),
    .A(A)
  );
  /* second gate */
  sky130_fd_sc_hd__nand2_1 _2_ (.A(\state [0]), .B(\tie$high ), .Y(Y));
  (* keep *)
  sky130_fd_sc_hd__dfrtn_1 hold (.D(\state [0]), .CLK_N(CLK), .Q(Q), .RESET_B(RST_N));
  sky130_fd_sc_hd__conb_1 tie (.HI(\tie$high ), .LO());
endmodule
