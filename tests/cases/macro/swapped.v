// sar_logic from the RTL with its DAC controls through the kit's buffers, capacitor 3's pair crossed
`timescale 1ns / 1ps
`default_nettype none

module sar_logic (
    input  wire       CLK_SAMPLE,
    output wire       COMP_CLK,
    input  wire       COMP_P,
    input  wire       COMP_N,
    input  wire       VALID,
    input  wire [2:0] DEL9,
    input  wire [2:0] DEL87,
    input  wire [2:0] DEL65,
    input  wire [2:0] DEL40,
    output wire [8:0] P_UP,
    output wire [8:0] P_DOWN,
    output wire [9:0] D,
    output wire       DONE
);

    localparam CROSSED = 3;

    wire       converting;
    wire       start;
    wire       even_go;
    wire       odd_go;
    wire [2:0] even_code;
    wire [2:0] odd_code;
    wire [8:0] up;
    wire [8:0] down;

    sar_control control (
        .CLK_SAMPLE(CLK_SAMPLE),
        .VALID     (VALID),
        .COMP_P    (COMP_P),
        .COMP_N    (COMP_N),
        .DEL9      (DEL9),
        .DEL87     (DEL87),
        .DEL65     (DEL65),
        .DEL40     (DEL40),
        .converting(converting),
        .start     (start),
        .even_go   (even_go),
        .odd_go    (odd_go),
        .even_code (even_code),
        .odd_code  (odd_code),
        .P_UP      (up),
        .P_DOWN    (down),
        .D         (D),
        .DONE      (DONE)
    );

    sar_delay delay (
        .converting(converting),
        .VALID     (VALID),
        .start     (start),
        .even_go   (even_go),
        .odd_go    (odd_go),
        .even_code (even_code),
        .odd_code  (odd_code),
        .COMP_CLK  (COMP_CLK)
    );

    genvar k;
    generate
        for (k = 0; k < 9; k = k + 1) begin : drivers
            sky130_fd_sc_hd__buf_1 up_driver (.A(k == CROSSED ? down[k] : up[k]), .X(P_UP[k]));
            sky130_fd_sc_hd__buf_1 down_driver (.A(k == CROSSED ? up[k] : down[k]), .X(P_DOWN[k]));
        end
    endgenerate

endmodule

`default_nettype wire
