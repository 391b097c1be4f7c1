// SAR logic macro: sar_control and sar_delay, with the ports of the block interface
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

    wire       converting;
    wire       start;
    wire       even_go;
    wire       odd_go;
    wire [2:0] even_code;
    wire [2:0] odd_code;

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
        .P_UP      (P_UP),
        .P_DOWN    (P_DOWN),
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

endmodule

`default_nettype wire
