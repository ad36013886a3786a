// gestep_nand2_1: two-input NAND, functional model
`timescale 1ns/10ps
`celldefine
module gestep_nand2_1 (
    input  wire A,
    input  wire B,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VDD,
    inout  wire VSS
`endif
);

    assign Y = ~(A & B);

endmodule
`endcelldefine
