// Always-on controller, combinational only
//
// The four core requests arrive from the 1.2 V domain and each passes
// through a level shifter, a Wilson for the sleep request and the wake
// acknowledge and a cross-coupled one for the retention and debug requests,
// so the block uses both shifters of the library.  Everything else runs at
// 3.3 V.  No output may be a plain wire from an input or from another output:
// the library has no buffer, so the netlist could not drive such a port.

module aon_ctrl (
    // 1.2 V core requests
    input  wire       sleep_req_lv,
    input  wire       ret_req_lv,
    input  wire       wake_ack_lv,
    input  wire       dbg_force_lv,

    // 3.3 V always-on inputs
    input  wire       por_n,
    input  wire [1:0] mode,
    input  wire [3:0] wake_src,
    input  wire [3:0] wake_mask,

    // 3.3 V outputs
    output wire       pwr_en,
    output wire       iso_en,
    output wire       ret_en,
    output wire       core_rst_n,
    output wire       wake_irq,
    output wire [1:0] wake_cause,
    output wire [1:0] block_id
);

    // Level shifters
    wire sleep_req;
    wire ret_req;
    wire wake_ack;
    wire dbg_force;

    gestep_ls_wilson_1 u_ls_sleep_req (.A(sleep_req_lv), .X(sleep_req));
    gestep_ls_xlatch_1 u_ls_ret_req   (.A(ret_req_lv),   .X(ret_req));
    gestep_ls_wilson_1 u_ls_wake_ack  (.A(wake_ack_lv),  .X(wake_ack));
    gestep_ls_xlatch_1 u_ls_dbg_force (.A(dbg_force_lv), .X(dbg_force));

    // Wake sources
    wire [3:0] wake_hit = wake_src & ~wake_mask;
    wire       wake_any = |wake_hit;

    // Sleep decision
    wire always_on = mode[1] & mode[0];
    wire sleep     = por_n & sleep_req & ~wake_any & ~dbg_force & ~always_on;

    // Power, isolation, retention
    assign pwr_en = ~sleep;
    assign iso_en = sleep | ~por_n;
    assign ret_en = sleep & ret_req & mode[0];

    // Core reset held until power and acknowledge
    assign core_rst_n = por_n & wake_ack & ~sleep & ~(mode[1] & ~mode[0]);

    // Wake interrupt and cause, highest source first
    assign wake_irq      = por_n & sleep_req & wake_any;
    assign wake_cause[1] = wake_hit[3] | wake_hit[2];
    assign wake_cause[0] = wake_hit[3] | (~wake_hit[2] & wake_hit[1]);

    // Fixed block identifier
    assign block_id = 2'b01;

endmodule
