// Window count and loss of lock

module maupil_lock_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] edges,
    input  logic       watch,
    input  logic       arm,
    output logic [3:0] phase,
    output logic       window_done,
    output logic       window_exact,
    output logic       lost
);

    localparam logic [7:0] WINDOW = 8'd16;

    logic [7:0] window_sum;
    logic [7:0] window_count;
    logic signed [8:0] difference;
    logic signed [8:0] accumulated;
    logic signed [8:0] accumulated_next;
    logic window_off;
    logic drift_off;
    logic filling;

    // count fb edges in windows of 16 reference cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            window_sum <= '0;
            window_count <= '0;
            window_done <= 1'b0;
        end else begin
            phase <= phase + 4'd1;
            if (phase == 4'd15) begin
                window_count <= window_sum + edges;
                window_sum <= '0;
                window_done <= 1'b1;
            end else begin
                window_sum <= window_sum + edges;
                window_done <= 1'b0;
            end
        end
    end

    assign window_exact = window_done && window_count == WINDOW;

    // compare with the reference and accumulate from lock
    assign difference = $signed({1'b0, window_count}) - $signed({1'b0, WINDOW});
    assign accumulated_next = accumulated + difference;
    assign window_off = difference >= 9'sd2 || difference <= -9'sd2;
    assign drift_off = accumulated_next >= 9'sd2 || accumulated_next <= -9'sd2;

    // The counter's pipeline is three cycles deep, so the window in progress at reset
    // or at arming counts short: skip it rather than call it lost
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulated <= '0;
            lost <= 1'b0;
            filling <= 1'b1;
        end else if (arm || !watch) begin
            accumulated <= '0;
            lost <= 1'b0;
            filling <= 1'b1;
        end else if (window_done) begin
            filling <= 1'b0;
            if (filling) begin
                lost <= 1'b0;
            end else if (window_off || drift_off) begin
                accumulated <= '0;
                lost <= 1'b1;
            end else begin
                accumulated <= accumulated_next;
                lost <= 1'b0;
            end
        end else begin
            lost <= 1'b0;
        end
    end

endmodule
