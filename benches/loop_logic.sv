// Maupil logic in the transistor loop
`timescale 1ps / 1ps

module loop_logic #(
    parameter logic [3:0] BAND = 4'd8,
    parameter logic [7:0] TRIM = 8'h80,
    parameter logic [3:0] ICP = 4'd8,
    parameter logic [3:0] DIV = 4'd8,
    parameter logic [3:0] PHASE = 4'd0
) (
    input  logic start,
    input  logic clk,
    input  logic fb,
    input  logic late0,
    input  logic late1,
    output logic band3, band2, band1, band0,
    output logic trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0,
    output logic icp3, icp2, icp1, icp0,
    output logic n3, n2, n1, n0,
    output logic loop_en,
    output logic inj_en
);

    // Start in manual mode with injection allowed and tracking on, every code
    // loaded by reset. d_cosim passes an output to the circuit only when it
    // changes, so every output is held low until the bench steps start at 1 ps,
    // and the loaded codes reach the core before the first reference edge.
    localparam logic [7:0] MANUAL_TRACKING = 8'h1c;

    logic       rst_n;
    logic [7:0] rdata;
    logic [3:0] band, icp, n;
    logic [7:0] trim;
    logic       loop, inject;

    // The loop decks tie the core's pd low, so the logic's pd stays inside
    logic       power_down;

    // Reset from an unknown level, so the flops see a falling edge. Then place the
    // window counter at PHASE for the first reference edge: at 14 the first sampling
    // cycle is the second reference cycle. The logic's own reset value stays 0.
    initial begin
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        force logic_core.monitor.phase = PHASE;
        #1 release logic_core.monitor.phase;
    end

    maupil_logic #(
        .CTRL_RESET(MANUAL_TRACKING),
        .DIV_RESET(DIV),
        .BAND_RESET(BAND),
        .TRIM_RESET(TRIM),
        .ICP_RESET(ICP)
    ) logic_core (
        .clk,
        .rst_n,
        .fb,
        .late0,
        .late1,
        .sel(1'b0),
        .wr(1'b0),
        .addr(4'd0),
        .wdata(8'd0),
        .rdata,
        .band,
        .trim,
        .icp,
        .n,
        .loop_en(loop),
        .inj_en(inject),
        .pd(power_down)
    );

    assign {band3, band2, band1, band0} = start ? band : 4'd0;
    assign {trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0} = start ? trim : 8'd0;
    assign {icp3, icp2, icp1, icp0} = start ? icp : 4'd0;
    assign {n3, n2, n1, n0} = start ? n : 4'd0;
    assign loop_en = start & loop;
    assign inj_en = start & inject;

endmodule
