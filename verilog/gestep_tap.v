// gestep_tap: well and substrate tie, no logic
`timescale 1ns/10ps
`celldefine
module gestep_tap (
`ifdef USE_POWER_PINS
    inout wire VDD,
    inout wire VSS
`endif
);
endmodule
`endcelldefine
