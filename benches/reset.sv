// Maupil logic reset test
`timescale 1ns / 1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       fb = 1'b0;
    logic       late0 = 1'b0;
    logic       late1 = 1'b0;
    logic       sel = 1'b0;
    logic       wr = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;

    logic [7:0] rdata [2];
    logic [3:0] band [2];
    logic [7:0] trim [2];
    logic [3:0] icp [2];
    logic [3:0] n [2];
    logic       loop_en [2];
    logic       inj_en [2];
    logic       pd [2];

    int unknown [2][8];
    int preset_mismatches = 0;

    // Sequencer mode, the defaults
    maupil_logic sequencer_mode (
        .clk, .rst_n, .fb, .late0, .late1, .sel, .wr, .addr, .wdata,
        .rdata(rdata[0]), .band(band[0]), .trim(trim[0]), .icp(icp[0]), .n(n[0]),
        .loop_en(loop_en[0]), .inj_en(inj_en[0]), .pd(pd[0])
    );

    // Manual mode preset for a transistor bench: manual, track, allow_inj, start
    maupil_logic #(
        .CTRL_RESET(8'h1d),
        .DIV_RESET(4'd9),
        .BAND_RESET(4'd5),
        .TRIM_RESET(8'h4b),
        .ICP_RESET(4'd7)
    ) manual_mode (
        .clk, .rst_n, .fb, .late0, .late1, .sel, .wr, .addr, .wdata,
        .rdata(rdata[1]), .band(band[1]), .trim(trim[1]), .icp(icp[1]), .n(n[1]),
        .loop_en(loop_en[1]), .inj_en(inj_en[1]), .pd(pd[1])
    );

    always #5 clk = !clk;

    task automatic check_outputs;
        for (int i = 0; i < 2; i++) begin
            if ($isunknown(rdata[i])) unknown[i][0]++;
            if ($isunknown(band[i])) unknown[i][1]++;
            if ($isunknown(trim[i])) unknown[i][2]++;
            if ($isunknown(icp[i])) unknown[i][3]++;
            if ($isunknown(n[i])) unknown[i][4]++;
            if ($isunknown(loop_en[i])) unknown[i][5]++;
            if ($isunknown(inj_en[i])) unknown[i][6]++;
            if ($isunknown(pd[i])) unknown[i][7]++;
        end
    endtask

    task automatic drive_inputs(input logic level, input logic bus);
        fb = level;
        late0 = level;
        late1 = level;
        sel = bus && level;
        wr = bus && level;
        addr = {4{level}};
        wdata = {8{level}};
    endtask

    task automatic check_cycles(input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1 check_outputs();
        end
    endtask

    task automatic check_preset;
        if (loop_en[1] !== 1'b1 || inj_en[1] !== 1'b1 || band[1] !== 4'd5 || trim[1] !== 8'h4b
            || icp[1] !== 4'd7 || n[1] !== 4'd9 || pd[1] !== 1'b0) begin
            preset_mismatches++;
            $display("preset mismatch at %0t: loop_en %b inj_en %b band %0d trim %h icp %0d n %0d pd %b",
                     $time, loop_en[1], inj_en[1], band[1], trim[1], icp[1], n[1], pd[1]);
        end
    endtask

    string names [8] = '{"rdata", "band", "trim", "icp", "n", "loop_en", "inj_en", "pd"};
    string instances [2] = '{"sequencer_mode", "manual_mode"};

    initial begin
        // check in reset with the inputs low, then high
        for (int i = 0; i < 2; i++) for (int j = 0; j < 8; j++) unknown[i][j] = 0;
        drive_inputs(1'b0, 1'b0);
        #12 check_outputs();
        check_preset();
        drive_inputs(1'b1, 1'b1);
        #10 check_outputs();

        // check after reset with the bus idle and the inputs low
        drive_inputs(1'b0, 1'b0);
        @(negedge clk) rst_n = 1'b1;
        repeat (3) begin
            @(posedge clk);
            #1 check_preset();
        end
        check_cycles(20);

        // again with the inputs high and the bus idle
        @(negedge clk) rst_n = 1'b0;
        drive_inputs(1'b1, 1'b0);
        #12 check_outputs();
        @(negedge clk) rst_n = 1'b1;
        check_cycles(20);

        // and with the bus driven high
        drive_inputs(1'b1, 1'b1);
        check_cycles(4);

        // start the preset from reset with fb locked 2 ns after ref; lost must stay clear
        drive_inputs(1'b0, 1'b0);
        @(negedge clk) rst_n = 1'b0;
        fork
            forever begin
                @(posedge clk);
                #2 fb = 1'b1;
                #5 fb = 1'b0;
            end
        join_none
        #12 rst_n = 1'b1;
        repeat (200) @(posedge clk);
        if (manual_mode.regs.lost_sticky !== 1'b0) begin
            preset_mismatches++;
            $display("preset start set lost");
        end
        disable fork;

        for (int i = 0; i < 2; i++)
            for (int j = 0; j < 8; j++)
                if (unknown[i][j] != 0) $display("unknown %s.%s", instances[i], names[j]);
        $display("preset_mismatches %0d", preset_mismatches);
        $display("checks done");
        $finish;
    end

endmodule
