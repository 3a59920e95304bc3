/* Small gate netlist for the reset skew of the logic bench */

module sequencer(CLK, RST_N, D, Q);
  input CLK;
  wire CLK;
  input RST_N;
  wire RST_N;
  input D;
  wire D;
  output Q;
  wire Q;
  wire reset_n;
  wire rise;
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .CLK(CLK),
    .D(RST_N),
    .Q(reset_n),
    .RESET_B(RST_N)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(CLK),
    .D(D),
    .Q(rise),
    .RESET_B(reset_n)
  );
  sky130_fd_sc_hd__dfrtn_1 _3_ (
    .CLK_N(CLK),
    .D(rise),
    .Q(Q),
    .RESET_B(reset_n)
  );
endmodule
