// Test models of the kit's delay cells: 1 ns, inertial, so a pulse shorter than 1 ns is lost
`timescale 1ns / 1ps
`default_nettype none

module sky130_fd_sc_hd__dlygate4sd1_1 (
    input  wire A,
    output wire X
);

    assign #1 X = A;

endmodule

module sky130_fd_sc_hd__dlymetal6s2s_1 (
    input  wire A,
    output wire X
);

    assign #1 X = A;

endmodule

`default_nettype wire
