// Settling delay: two delay lines of the kit's delay cells and the comparator clock.
//
// Each line is an eight-stage chain. Every stage is gated by the line's go flag, so a falling go
// clears every stage at once, and the code chooses the stage where a rising go enters the chain,
// so the output needs no multiplexer and code 0 still passes one delay cell. The seven code stages
// are dlygate4sd1 cells, about a third of the energy of a dlymetal6s2s for each ns of delay, and
// the one cell that every code passes is a dlymetal6s2s, to keep the fixed part of the loop short.
// The even line serves bits 8, 6, 4, 2 and 0 and the odd line bits 7, 5, 3 and 1. A line is idle
// for a whole bit before its next turn, which flushes any edge still travelling in it. A line's
// output rises only once VALID is low and then holds until its go falls, so the strobe keeps the
// four-phase handshake with the comparator even where the cells have no delay.
`timescale 1ns / 1ps
`default_nettype none

module sar_delay (
    input  wire       converting,
    input  wire       VALID,
    input  wire       start,
    input  wire       even_go,
    input  wire       odd_go,
    input  wire [2:0] even_code,
    input  wire [2:0] odd_code,
    output wire       COMP_CLK
);

    wire [1:0] go   = {odd_go, even_go};
    wire [5:0] code = {odd_code, even_code};
    wire [1:0] line_out;
    wire       resolved = ~VALID;

    genvar line, stage;
    generate
        for (line = 0; line < 2; line = line + 1) begin : lines
            wire [2:0] line_code = code[3 * line +: 3];
            wire [7:0] entry     = 8'b1000_0000 >> line_code;
            wire [7:0] tap;
            wire [7:0] delayed;
            wire       tail;

            assign tap[0] = go[line] & entry[0];
            for (stage = 1; stage < 8; stage = stage + 1) begin : stages
                (* keep *) sky130_fd_sc_hd__dlygate4sd1_1 element (.A(tap[stage - 1]), .X(delayed[stage]));
                assign tap[stage] = go[line] & (delayed[stage] | entry[stage]);
            end
            assign delayed[0] = 1'b0;

            (* keep *) sky130_fd_sc_hd__dlymetal6s2s_1 final_element (.A(tap[7]), .X(tail));

            // The output feeds back on itself, so this gate is a kit cell that synthesis keeps
            // whole instead of a loop in the RTL.
            (* keep *) sky130_fd_sc_hd__o211a_1 handshake (
                .A1(resolved),
                .A2(line_out[line]),
                .B1(go[line]),
                .C1(tail),
                .X (line_out[line])
            );
        end
    endgenerate

    // The strobe falls from the pointer, since a falling go clears its line's output one gate
    // later, and it rises again from the other line only after a delay cell and VALID's fall.
    // One kept gate of drive 4 makes it, since both edges of the loop pass through it into the
    // comparator's clock wire.
    (* keep *) sky130_fd_sc_hd__o31a_4 strobe (
        .A1(start),
        .A2(line_out[0]),
        .A3(line_out[1]),
        .B1(converting),
        .X (COMP_CLK)
    );

endmodule

`default_nettype wire
