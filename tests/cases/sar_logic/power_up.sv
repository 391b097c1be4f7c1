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
        tb.dut.control.decision[0].high = above[0];
        tb.dut.control.decision[1].high = above[1];
        tb.dut.control.decision[2].high = above[2];
        tb.dut.control.decision[3].high = above[3];
        tb.dut.control.decision[4].high = above[4];
        tb.dut.control.decision[5].high = above[5];
        tb.dut.control.decision[6].high = above[6];
        tb.dut.control.decision[7].high = above[7];
        tb.dut.control.decision[8].high = above[8];
        tb.dut.control.decision[9].high = above[9];
        tb.dut.control.decision[0].low  = below[0];
        tb.dut.control.decision[1].low  = below[1];
        tb.dut.control.decision[2].low  = below[2];
        tb.dut.control.decision[3].low  = below[3];
        tb.dut.control.decision[4].low  = below[4];
        tb.dut.control.decision[5].low  = below[5];
        tb.dut.control.decision[6].low  = below[6];
        tb.dut.control.decision[7].low  = below[7];
        tb.dut.control.decision[8].low  = below[8];
        tb.dut.control.decision[9].low  = below[9];
        tb.dut.control.D        = code;
        tb.dut.control.finished = flags[3];
        tb.dut.control.held     = flags[2];
        tb.dut.control.even_go  = flags[1];
        tb.dut.control.odd_go   = flags[0];
    end

endmodule

`default_nettype wire
