// gestep_fill_1: one-site filler, no logic
`timescale 1ns/10ps
`celldefine
module gestep_fill_1 (
`ifdef USE_POWER_PINS
    inout wire VDD,
    inout wire VSS
`endif
);
endmodule
`endcelldefine
