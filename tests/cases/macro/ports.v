// the routed case's module, ports only
module tiny (
    input  wire       A,   // the one input
    output wire [1:0] Y
);
endmodule
