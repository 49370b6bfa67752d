// Feedback edge counter

module maupil_fb_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    output logic [7:0] edges
);

    logic [7:0] count_fb;
    logic [7:0] gray_fb;
    logic [7:0] gray_capture;
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [7:0] count_sync;
    logic [7:0] count_last;
    logic [7:0] count_next;

    // count fb in its own domain, Gray coded so a capture is off by one at most
    assign count_next = count_fb + 8'd1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count_fb <= '0;
            gray_fb <= '0;
        end else begin
            count_fb <= count_next;
            gray_fb <= count_next ^ (count_next >> 1);
        end
    end

    // capture on the falling edge of ref, half a cycle away from fb at lock
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) gray_capture <= '0;
        else gray_capture <= gray_fb;
    end

    // synchronise
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray_capture;
            gray_sync <= gray_meta;
        end
    end

    // convert to binary
    always_comb begin
        for (int i = 0; i < 8; i++) count_sync[i] = ^(gray_sync >> i);
    end

    // difference successive counts
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_last <= '0;
            edges <= '0;
        end else begin
            count_last <= count_sync;
            edges <= count_sync - count_last;
        end
    end

endmodule
