// gestep_inv_1: inverter, functional model
`timescale 1ns/10ps
`celldefine
module gestep_inv_1 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    inout  wire VDD,
    inout  wire VSS
`endif
);

    assign Y = ~A;

endmodule
`endcelldefine
