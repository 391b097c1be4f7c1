// Test models of the kit's delay cells: 1 ns, transport, so every edge arrives however short the pulse
`timescale 1ns / 1ps
`default_nettype none

module sky130_fd_sc_hd__dlygate4sd1_1 (
    input  wire A,
    output reg  X
);

    always @(A)
        X <= #1 A;

endmodule

module sky130_fd_sc_hd__dlymetal6s2s_1 (
    input  wire A,
    output reg  X
);

    always @(A)
        X <= #1 A;

endmodule

`default_nettype wire
