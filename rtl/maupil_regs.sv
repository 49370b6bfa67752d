// Register block

module maupil_regs #(
    parameter logic [7:0] CTRL_RESET = 8'h0d,
    parameter logic [3:0] DIV_RESET = 4'd8,
    parameter logic [3:0] BAND_RESET = 4'd8,
    parameter logic [7:0] TRIM_RESET = 8'h80,
    parameter logic [3:0] ICP_RESET = 4'd8,
    parameter logic [7:0] SETTLE_RESET = 8'd40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sel,
    input  logic       wr,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic [3:0] state,
    input  logic       lock,
    input  logic       lost_event,
    input  logic       cal_fail,
    input  logic [3:0] band,
    input  logic [7:0] trim,
    input  logic [3:0] icp,
    output logic       start,
    output logic       allow_inj,
    output logic       track,
    output logic       manual,
    output logic       pd,
    output logic [3:0] n,
    output logic [7:0] settle,
    output logic [3:0] manual_band,
    output logic [7:0] manual_trim,
    output logic [3:0] manual_icp,
    output logic       restart,
    output logic       manual_write
);

    localparam logic [3:0] ADDR_CTRL = 4'd0;
    localparam logic [3:0] ADDR_DIV = 4'd1;
    localparam logic [3:0] ADDR_STATUS = 4'd2;
    localparam logic [3:0] ADDR_BAND = 4'd3;
    localparam logic [3:0] ADDR_TRIM = 4'd4;
    localparam logic [3:0] ADDR_ICP = 4'd5;
    localparam logic [3:0] ADDR_SETTLE = 4'd6;

    logic write;
    logic ratio_valid;
    logic lost_sticky;
    logic err;

    assign write = sel && wr;
    assign ratio_valid = wdata[3:0] >= 4'd6 && wdata[3:0] <= 4'd10 && wdata[7:4] == 4'd0;

    // write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= CTRL_RESET[0];
            allow_inj <= CTRL_RESET[2];
            track <= CTRL_RESET[3];
            manual <= CTRL_RESET[4];
            pd <= CTRL_RESET[5];
            n <= DIV_RESET;
            settle <= SETTLE_RESET;
            manual_band <= BAND_RESET;
            manual_trim <= TRIM_RESET;
            manual_icp <= ICP_RESET;
            restart <= 1'b0;
            manual_write <= 1'b0;
            lost_sticky <= 1'b0;
            err <= 1'b0;
        end else begin
            restart <= 1'b0;
            manual_write <= 1'b0;
            if (lost_event) lost_sticky <= 1'b1;
            if (write) begin
                case (addr)
                    ADDR_CTRL: begin
                        start <= wdata[0];
                        restart <= wdata[1];
                        allow_inj <= wdata[2];
                        track <= wdata[3];
                        manual <= wdata[4];
                        pd <= wdata[5];
                    end
                    ADDR_DIV: begin
                        if (ratio_valid) begin
                            n <= wdata[3:0];
                            restart <= 1'b1;
                        end else begin
                            err <= 1'b1;
                        end
                    end
                    ADDR_STATUS: begin
                        if (wdata[5]) lost_sticky <= 1'b0;
                        if (wdata[7]) err <= 1'b0;
                    end
                    ADDR_BAND: begin
                        manual_band <= wdata[3:0];
                        manual_write <= 1'b1;
                    end
                    ADDR_TRIM: begin
                        manual_trim <= wdata;
                        manual_write <= 1'b1;
                    end
                    ADDR_ICP: begin
                        manual_icp <= wdata[3:0];
                        manual_write <= 1'b1;
                    end
                    ADDR_SETTLE: settle <= wdata;
                    default: ;
                endcase
            end
        end
    end

    // read
    always_comb begin
        rdata = 8'd0;
        if (sel) begin
            case (addr)
                ADDR_CTRL: rdata = {2'd0, pd, manual, track, allow_inj, 1'b0, start};
                ADDR_DIV: rdata = {4'd0, n};
                ADDR_STATUS: rdata = {err, cal_fail, lost_sticky, lock, state};
                ADDR_BAND: rdata = {4'd0, band};
                ADDR_TRIM: rdata = trim;
                ADDR_ICP: rdata = {4'd0, icp};
                ADDR_SETTLE: rdata = settle;
                default: rdata = 8'd0;
            endcase
        end
    end

endmodule
