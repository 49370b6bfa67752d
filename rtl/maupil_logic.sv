// Maupil logic top

module maupil_logic #(
    parameter logic [7:0] CTRL_RESET = 8'h0d,
    parameter logic [3:0] DIV_RESET = 4'd8,
    parameter logic [3:0] BAND_RESET = 4'd8,
    parameter logic [7:0] TRIM_RESET = 8'h80,
    parameter logic [3:0] ICP_RESET = 4'd8,
    parameter logic [7:0] SETTLE_RESET = 8'd40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       late0,
    input  logic       late1,
    input  logic       sel,
    input  logic       wr,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic [3:0] band,
    output logic [7:0] trim,
    output logic [3:0] icp,
    output logic [3:0] n,
    output logic       loop_en,
    output logic       inj_en,
    output logic       pd
);

    logic [7:0] edges;
    logic [3:0] phase;
    logic       window_done;
    logic       window_exact;
    logic       lost;
    logic       watch;
    logic       arm;
    logic       start;
    logic       allow_inj;
    logic       track;
    logic       manual;
    logic       power_down;
    logic [7:0] settle;
    logic [3:0] manual_band;
    logic [7:0] manual_trim;
    logic [3:0] manual_icp;
    logic       restart;
    logic       manual_write;
    logic [3:0] state;
    logic       lock;
    logic       cal_fail;

    maupil_fb_counter counter (
        .clk,
        .rst_n,
        .fb,
        .edges
    );

    maupil_lock_monitor monitor (
        .clk,
        .rst_n,
        .edges,
        .watch,
        .arm,
        .phase,
        .window_done,
        .window_exact,
        .lost
    );

    maupil_regs #(
        .CTRL_RESET(CTRL_RESET),
        .DIV_RESET(DIV_RESET),
        .BAND_RESET(BAND_RESET),
        .TRIM_RESET(TRIM_RESET),
        .ICP_RESET(ICP_RESET),
        .SETTLE_RESET(SETTLE_RESET)
    ) regs (
        .clk,
        .rst_n,
        .sel,
        .wr,
        .addr,
        .wdata,
        .rdata,
        .state,
        .lock,
        .lost_event(lost),
        .cal_fail,
        .band,
        .trim,
        .icp,
        .start,
        .allow_inj,
        .track,
        .manual,
        .pd(power_down),
        .n,
        .settle,
        .manual_band,
        .manual_trim,
        .manual_icp,
        .restart,
        .manual_write
    );

    maupil_sequencer #(
        .CTRL_RESET(CTRL_RESET),
        .DIV_RESET(DIV_RESET),
        .BAND_RESET(BAND_RESET),
        .TRIM_RESET(TRIM_RESET),
        .ICP_RESET(ICP_RESET)
    ) sequencer (
        .clk,
        .rst_n,
        .start,
        .allow_inj,
        .track,
        .manual,
        .power_down,
        .n,
        .settle,
        .manual_band,
        .manual_trim,
        .manual_icp,
        .restart,
        .manual_write,
        .edges,
        .phase,
        .window_done,
        .window_exact,
        .lost,
        .late0,
        .late1,
        .band,
        .trim,
        .icp,
        .loop_en,
        .inj_en,
        .pd,
        .state,
        .lock,
        .cal_fail,
        .watch,
        .arm
    );

endmodule
