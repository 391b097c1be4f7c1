// Power-up state of the RTL's registers, deposited from plusargs before the first clock edge
`timescale 1ns / 1ps
`default_nettype none

module power_up;

    reg [9:0] pointer;
    reg [9:0] above;
    reg [9:0] below;
    reg [9:0] code;
    reg [3:0] flags;

    initial begin
        if (!$value$plusargs("pointer=%b", pointer) || !$value$plusargs("above=%b", above)
                || !$value$plusargs("below=%b", below) || !$value$plusargs("code=%b", code)
                || !$value$plusargs("flags=%b", flags)) begin
            $display("power_up: needs +pointer=, +above=, +below=, +code= and +flags=");
            $fatal(1);
        end

        // after the bench's time-zero assignments
        #0.001;
        tb.dut.control.pointer  = pointer;
        tb.dut.control.above    = above;
        tb.dut.control.below    = below;
        tb.dut.control.D        = code;
        tb.dut.control.finished = flags[3];
        tb.dut.control.held     = flags[2];
        tb.dut.control.even_go  = flags[1];
        tb.dut.control.odd_go   = flags[0];
    end

endmodule

`default_nettype wire
