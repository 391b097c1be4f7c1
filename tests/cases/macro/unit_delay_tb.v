// Output edges of a gate, a flip-flop, a latch and a tie cell of the kit, to time the unit delay
`timescale 1ns / 1ps
`default_nettype none

module unit_delay_tb;

    reg  a       = 1'b0;
    reg  clock   = 1'b0;
    reg  reset_b = 1'b0;
    reg  gate_n  = 1'b1;
    wire inverted;
    wire flopped;
    wire latched;
    wire high;
    wire low;

    sky130_fd_sc_hd__inv_1 gate (.A(a), .Y(inverted));
    sky130_fd_sc_hd__dfrtp_1 flop (.CLK(clock), .D(a), .RESET_B(reset_b), .Q(flopped));
    sky130_fd_sc_hd__dlxtn_1 latch (.D(a), .GATE_N(gate_n), .Q(latched));
    sky130_fd_sc_hd__conb_1 tie (.HI(high), .LO(low));

    always @(inverted) $display("inverted %0t %b", $realtime, inverted);
    always @(flopped) $display("flopped %0t %b", $realtime, flopped);
    always @(latched) $display("latched %0t %b", $realtime, latched);

    initial begin
        $timeformat(-12, 0, "", 0);
        #1 reset_b = 1'b1;
        gate_n = 1'b0;
        #1 a = 1'b1;
        #1 clock = 1'b1;
        #1 reset_b = 1'b0;
        #1 $display("tie %b %b", high, low);
        $finish;
    end

endmodule

`default_nettype wire
