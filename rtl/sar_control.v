// SAR control: pointer, decisions, DAC decoding, output register and DONE.
//
// A one-hot pointer, clocked by VALID, walks from bit 9 to bit 0 and then to `finished`. The
// rising edge of the pointer's next position clocks the decision registers of the bit just
// decided, so each of them is clocked once a conversion and samples the comparator well after
// VALID, while the comparator still holds its outputs. The pointer also drives two go flags,
// one for each of the delay lines in sar_delay, which take turns bit by bit, and each line's
// code is settled a whole bit before the line starts.
`timescale 1ns / 1ps
`default_nettype none

module sar_control (
    input  wire       CLK_SAMPLE,
    input  wire       VALID,
    input  wire       COMP_P,
    input  wire       COMP_N,
    input  wire [2:0] DEL9,
    input  wire [2:0] DEL87,
    input  wire [2:0] DEL65,
    input  wire [2:0] DEL40,
    output wire       converting,
    output wire       start,
    output reg        even_go,
    output reg        odd_go,
    output wire [2:0] even_code,
    output wire [2:0] odd_code,
    output wire [8:0] P_UP,
    output wire [8:0] P_DOWN,
    output reg  [9:0] D,
    output wire       DONE
);

    // pointer[b] is high while bit b is being decided
    reg [9:0] pointer;
    reg       finished;

    // CLK_SAMPLE high holds every pointer and decision register in its start state, so a late
    // VALID edge or a runt pulse during tracking changes nothing.
    always @(posedge VALID or posedge CLK_SAMPLE) begin
        if (CLK_SAMPLE) begin
            pointer  <= 10'b10_0000_0000;
            finished <= 1'b0;
            even_go  <= 1'b0;
            odd_go   <= 1'b0;
        end else begin
            pointer  <= pointer >> 1;
            finished <= pointer[0];
            even_go  <= pointer[9] | pointer[7] | pointer[5] | pointer[3] | pointer[1];
            odd_go   <= pointer[8] | pointer[6] | pointer[4] | pointer[2];
        end
    end

    assign start = pointer[9];

    // The clock tree on CLK_SAMPLE may clone this inverter, so it sits here rather than in
    // sar_delay, whose cells are kept as synthesised.
    assign converting = ~CLK_SAMPLE;

    // decisions, both outputs of the comparator
    wire [9:0] taken = {pointer[8:0], finished};
    wire [9:0] above;
    wire [9:0] below;
    wire [9:0] decided = above | below;

    // A register sees the comparator only from the decision before its own until its own is
    // stored, so the others' master latches stay still while COMP_P and COMP_N toggle on every
    // bit. The window closes from the register's own output, a clock-to-output after its clock.
    // The gate is a kept and2 with the comparator on its fast input, because the data must reach
    // the register before the pointer's clock-to-output, and synthesis folded it into a nor4.
    wire [9:0] window = {1'b1, decided[9:1]} & ~decided;

    genvar bit_index;
    generate
        for (bit_index = 0; bit_index < 10; bit_index = bit_index + 1) begin : decision
            wire high_data;
            wire low_data;
            reg  high;
            reg  low;

            (* keep *) sky130_fd_sc_hd__and2_1 high_gate (.A(COMP_P), .B(window[bit_index]), .X(high_data));
            (* keep *) sky130_fd_sc_hd__and2_1 low_gate (.A(COMP_N), .B(window[bit_index]), .X(low_data));

            always @(posedge taken[bit_index] or posedge CLK_SAMPLE) begin
                if (CLK_SAMPLE) begin
                    high <= 1'b0;
                    low  <= 1'b0;
                end else begin
                    high <= high_data;
                    low  <= low_data;
                end
            end

            assign above[bit_index] = high;
            assign below[bit_index] = low;
        end
    endgenerate

    // capacitor b-1 moves after bit b: down on a 1, up on a 0, never both
    assign P_DOWN = above[9:1] & {9{~CLK_SAMPLE}};
    assign P_UP   = below[9:1] & ~above[9:1] & {9{~CLK_SAMPLE}};

    // Delay codes from the decided flags. Each flag rises once, at a bit where its line goes
    // idle, so no select moves while a line starts. A select taken from the shifting pointer
    // could glitch as one pointer bit falls and the next rises, and inject an early edge.
    assign even_code = !decided[8] ? DEL9  :
                       !decided[6] ? DEL87 :
                       !decided[4] ? DEL65 : DEL40;
    assign odd_code  = !decided[7] ? DEL87 :
                       !decided[5] ? DEL65 : DEL40;

    // output register; undecided bits read as 0
    always @(posedge CLK_SAMPLE) D <= above;

    // DONE stays high through tracking and falls when the next conversion starts
    reg held;
    /* verilator lint_off LATCH */
    always @* if (!CLK_SAMPLE) held = finished;
    /* verilator lint_on LATCH */
    assign DONE = finished | held;

endmodule

`default_nettype wire
