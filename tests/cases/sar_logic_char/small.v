/* A flat netlist in the form that Yosys writes, for the SPICE writer's tests */

module small(A, B, Y, Z);
  input [1:0] A;
  input B;
  output [1:0] Y;
  output Z;
  wire _0_;
  wire \inner.q ;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(A[1]),
    .B(B),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(B),
    .D(_0_),
    .Q(\inner.q )
  );
  sky130_fd_sc_hd__inv_1 _3_ (
    .A(\inner.q ),
    .Y(Y[0])
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(1'h0),
    .Y(Z)
  );
  assign Y[1] = \inner.q ;
endmodule
