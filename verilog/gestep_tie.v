// gestep_tie: constant high and low outputs, functional model
`timescale 1ns/10ps
`celldefine
module gestep_tie (
    output wire HI,
    output wire LO
`ifdef USE_POWER_PINS
    ,
    inout  wire VDD,
    inout  wire VSS
`endif
);

    assign HI = 1'b1;
    assign LO = 1'b0;

endmodule
`endcelldefine
