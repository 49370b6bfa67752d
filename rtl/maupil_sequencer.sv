// Start-up sequencer and trim tracking

module maupil_sequencer #(
    parameter logic [7:0] CTRL_RESET = 8'h0d,
    parameter logic [3:0] DIV_RESET = 4'd8,
    parameter logic [3:0] BAND_RESET = 4'd8,
    parameter logic [7:0] TRIM_RESET = 8'h80,
    parameter logic [3:0] ICP_RESET = 4'd8,
    // The ring's floor filter needs about 6 us to settle within 1% after power-up
    parameter logic [11:0] BIAS_CYCLES = 12'd600,
    parameter logic [11:0] LOCK_TIMEOUT = 12'd2048
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       allow_inj,
    input  logic       track,
    input  logic       manual,
    input  logic       power_down,
    input  logic [3:0] n,
    input  logic [7:0] settle,
    input  logic [3:0] manual_band,
    input  logic [7:0] manual_trim,
    input  logic [3:0] manual_icp,
    input  logic       restart,
    input  logic       manual_write,
    input  logic [7:0] edges,
    input  logic [3:0] phase,
    input  logic       window_done,
    input  logic       window_exact,
    input  logic       lost,
    input  logic       late0,
    input  logic       late1,
    output logic [3:0] band,
    output logic [7:0] trim,
    output logic [3:0] icp,
    output logic       loop_en,
    output logic       inj_en,
    output logic       pd,
    output logic [3:0] state,
    output logic       lock,
    output logic       cal_fail,
    output logic       watch,
    output logic       arm
);

    localparam logic [3:0] IDLE = 4'd0;
    localparam logic [3:0] BIAS = 4'd1;
    localparam logic [3:0] BAND = 4'd2;
    localparam logic [3:0] PAIR = 4'd3;
    localparam logic [3:0] COUNT_LOCK = 4'd4;
    localparam logic [3:0] SETTLE = 4'd5;
    localparam logic [3:0] COARSE = 4'd6;
    localparam logic [3:0] FINE = 4'd7;
    localparam logic [3:0] VERIFY = 4'd8;
    localparam logic [3:0] LOCKED = 4'd9;
    localparam logic [3:0] FAIL = 4'd10;
    localparam logic [3:0] MANUAL = 4'd11;
    localparam logic [3:0] PD = 4'd12;

    // Pump units by N and by band, band 0 in the lowest nibble. Written by
    // tools/icp_table.py, the same table as the model's ICP_TABLE.
    localparam logic [63:0] ICP_N6 = {4'd11, 4'd11, 4'd10, 4'd10, 4'd10, 4'd9, 4'd9, 4'd9, 4'd8, 4'd8, 4'd7, 4'd7, 4'd7, 4'd7, 4'd7, 4'd7};
    localparam logic [63:0] ICP_N7 = {4'd13, 4'd13, 4'd12, 4'd12, 4'd11, 4'd11, 4'd10, 4'd10, 4'd9, 4'd9, 4'd8, 4'd8, 4'd7, 4'd7, 4'd7, 4'd7};
    localparam logic [63:0] ICP_N8 = {4'd14, 4'd14, 4'd14, 4'd14, 4'd13, 4'd13, 4'd12, 4'd11, 4'd10, 4'd10, 4'd9, 4'd8, 4'd8, 4'd7, 4'd7, 4'd7};
    localparam logic [63:0] ICP_N9 = {4'd13, 4'd13, 4'd13, 4'd13, 4'd13, 4'd13, 4'd13, 4'd12, 4'd12, 4'd11, 4'd11, 4'd10, 4'd9, 4'd8, 4'd7, 4'd7};
    localparam logic [63:0] ICP_N10 = {4'd14, 4'd14, 4'd14, 4'd14, 4'd14, 4'd14, 4'd14, 4'd14, 4'd13, 4'd12, 4'd12, 4'd11, 4'd10, 4'd9, 4'd8, 4'd7};

    localparam logic [11:0] SEARCH_WAIT = 12'd8;
    localparam logic [11:0] BAND_END = SEARCH_WAIT + 12'd31;
    localparam logic [11:0] PAIR_END = SEARCH_WAIT + 12'd127;
    localparam logic [9:0] BAND_TARGET = 10'd32;
    localparam logic [9:0] PAIR_TARGET = 10'd128;
    localparam logic [11:0] SAMPLE_WAIT = 12'd3;
    localparam logic [4:0] FINE_TOP = 5'd29;
    localparam logic [4:0] SCAN_LAST = 5'd3;
    localparam logic [4:0] JUMP_LAST = 5'd7;
    localparam logic [7:0] QUIET_CYCLES = 8'd200;

    function automatic logic [3:0] icp_for(input logic [3:0] ratio, input logic [3:0] code);
        case (ratio)
            4'd6: icp_for = ICP_N6[4 * code +: 4];
            4'd7: icp_for = ICP_N7[4 * code +: 4];
            4'd8: icp_for = ICP_N8[4 * code +: 4];
            4'd9: icp_for = ICP_N9[4 * code +: 4];
            4'd10: icp_for = ICP_N10[4 * code +: 4];
            default: icp_for = ICP_RESET;
        endcase
    endfunction

    function automatic logic [9:0] distance(input logic [9:0] count);
        distance = count >= PAIR_TARGET ? count - PAIR_TARGET : PAIR_TARGET - count;
    endfunction

    function automatic logic [4:0] early_code(input logic [4:0] flip);
        if (flip == 5'd0) early_code = 5'd0;
        else if (flip - 5'd1 > FINE_TOP) early_code = FINE_TOP;
        else early_code = flip - 5'd1;
    endfunction

    // Codes to the nearer end of the whole trim range
    function automatic logic [6:0] room(input logic [7:0] code);
        room = code[7] ? ~code[6:0] : code[6:0];
    endfunction

    // Coarse unit with the most room to both ends, the lower of an equal pair first
    function automatic logic [2:0] middle_unit(input logic [7:0] units);
        if (units[3]) middle_unit = 3'd3;
        else if (units[4]) middle_unit = 3'd4;
        else if (units[2]) middle_unit = 3'd2;
        else if (units[5]) middle_unit = 3'd5;
        else if (units[1]) middle_unit = 3'd1;
        else if (units[6]) middle_unit = 3'd6;
        else if (units[0]) middle_unit = 3'd0;
        else middle_unit = {3{units[7]}};
    endfunction

    logic [3:0] state_q;
    logic [3:0] band_q;
    logic [7:0] trim_q;
    logic [7:0] run_trim;
    logic [3:0] icp_q;
    logic       loop_q;
    logic       inj_q;
    logic       pd_q;
    logic       waking;
    logic       holding;
    logic       inj_run;
    logic       lock_q;
    logic       fail_q;
    logic       arm_q;
    logic [1:0] late_q;

    logic [11:0] timer;
    logic [9:0]  edge_count;
    logic [9:0]  first_count;
    logic        second;
    logic        top_ahead;
    logic [2:0]  bit_index;
    logic [3:0]  pair_low;
    logic [3:0]  good_windows;
    logic [4:0]  votes;
    logic [4:0]  samples;
    logic [2:0]  coarse;
    logic [4:0]  fine_acc;
    logic [1:0]  reruns;
    logic [7:0]  quiet;
    logic        inj_level_last;
    logic [7:0]  found;
    logic        partner_left;
    logic        best_valid;
    logic [7:0]  best_trim;

    logic [4:0]  near_votes;
    logic [4:0]  far_votes;
    logic [4:0]  track_count;
    logic        far_sel;
    logic        sampled;
    logic        probing;
    logic [2:0]  probe_coarse;
    logic [4:0]  probe_acc;
    logic [2:0]  probe_bit;
    logic        jumping;
    logic        scanning;
    logic        scan_up;
    logic        scan_top;
    logic        scan_seen;

    logic        ahead;
    logic [9:0]  count_total;
    logic [4:0]  vote_total;
    logic        sample_last;
    logic        majority;
    logic [3:0]  band_bit;
    logic [3:0]  band_kept;
    logic [4:0]  fine_bit;
    logic [4:0]  fine_kept;
    logic [7:0]  units_found;
    logic [2:0]  chosen;
    logic [7:0]  verified;
    logic        verify_done;
    logic [4:0]  probe_trial;
    logic [4:0]  probe_kept;
    logic [4:0]  probe_last;
    logic [4:0]  far_total;
    logic [4:0]  near_total;
    logic [5:0]  sample_fine;
    logic [7:0]  sample_code;
    logic        tracking;
    logic        inj_level;
    logic        near_later;
    logic        far_later;
    logic        near_earlier;
    logic        far_earlier;
    logic [2:0]  run_coarse;
    logic [4:0]  run_fine;
    logic        scan_ahead;
    logic        scan_found;
    logic        scan_gap;
    logic        scan_end;
    logic        look_above;
    logic        look_below;

    assign band = band_q;
    assign trim = trim_q;
    assign icp = icp_q;
    assign loop_en = loop_q;
    assign inj_en = inj_q;
    assign pd = pd_q;
    assign state = state_q;
    assign lock = lock_q;
    assign cal_fail = fail_q;
    assign arm = arm_q;
    assign watch = lock_q || (state_q == MANUAL && track);

    // Neither start, manual nor a restart cuts the bias wait after power-down
    assign holding = state_q == BIAS && waking;

    // A sample is ahead of the falling edge of x0 while x0 is high and x1 low
    assign ahead = late_q[0] && !late_q[1];

    // measurement helpers
    assign count_total = edge_count + {2'd0, edges};
    assign vote_total = votes + {4'd0, ahead};
    assign sample_last = timer >= SAMPLE_WAIT && samples == 5'd15 && quiet == 8'd0;
    assign majority = vote_total > 5'd8;
    assign band_bit = 4'd1 << bit_index;
    assign band_kept = count_total >= BAND_TARGET ? band_q : band_q & ~band_bit;
    assign fine_bit = 5'd1 << bit_index;
    assign fine_kept = majority ? trim_q[4:0] : fine_acc;

    // search helpers
    assign units_found = found
                         | (second && !majority ? 8'd1 << coarse : 8'd0)
                         | (!second && top_ahead ? 8'd1 << (coarse - 3'd1) : 8'd0);
    assign chosen = middle_unit(units_found);
    assign verified = {coarse, early_code(fine_acc)};
    assign verify_done = (second && (!majority || fine_acc == 5'd31)) || reruns == 2'd3;

    // tracking helpers
    assign run_coarse = run_trim[7:5];
    assign run_fine = run_trim[4:0];
    assign tracking = track && (state_q == LOCKED || state_q == MANUAL);
    assign inj_level = inj_run && allow_inj;
    assign probe_trial = probe_acc | (5'd1 << probe_bit);
    assign probe_last = jumping ? JUMP_LAST : 5'd15;
    assign probe_kept = (jumping ? vote_total > 5'd4 : vote_total > 5'd8) ? probe_trial : probe_acc;
    assign far_total = far_votes + {4'd0, ahead};
    assign near_total = near_votes + {4'd0, ahead};
    assign near_later = near_votes > 5'd8;
    assign near_earlier = near_votes < 5'd8;
    assign far_later = far_total > 5'd8;
    assign far_earlier = far_total < 5'd8;
    assign sample_fine = {1'b0, run_fine} + (far_sel ? 6'd2 : 6'd1);
    assign sample_code = scanning ? {probe_coarse, scan_top ? 5'd31 : 5'd0}
                         : probing ? {probe_coarse, probe_trial}
                         : {run_coarse, sample_fine[5] ? 5'd31 : sample_fine[4:0]};

    // The scan for the edge one output period away steps up from above the bottom
    // unit (bottom code, then top code) or down from below the top unit (bottom
    // codes only, an edge counts after a code not ahead)
    assign scan_ahead = vote_total > 5'd2;
    assign scan_found = scan_up ? scan_top && !scan_ahead : scan_ahead && scan_seen;
    assign scan_gap = scan_up && !scan_top && !scan_ahead && scan_seen;
    assign scan_end = scan_up ? probe_coarse == 3'd7 : probe_coarse == 3'd0;

    // The samples sit one and two steps above the running code, so the top code keeps a step less
    // room than code 0, and the look below starts once the edge has passed the first sample there
    assign look_above = run_coarse == 3'd0 && run_fine <= 5'd1 && near_earlier && far_earlier;
    assign look_below = run_coarse == 3'd7 && near_later
                        && (far_later ? run_fine >= FINE_TOP - 5'd1 : run_fine == FINE_TOP);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= CTRL_RESET[4] ? MANUAL : CTRL_RESET[0] ? BIAS : IDLE;
            band_q <= BAND_RESET;
            trim_q <= TRIM_RESET;
            run_trim <= TRIM_RESET;
            icp_q <= CTRL_RESET[4] ? ICP_RESET : icp_for(DIV_RESET, BAND_RESET);
            loop_q <= CTRL_RESET[4];
            inj_run <= CTRL_RESET[4];
            inj_q <= CTRL_RESET[4] && CTRL_RESET[2];
            pd_q <= 1'b0;
            waking <= 1'b0;
            lock_q <= 1'b0;
            fail_q <= 1'b0;
            arm_q <= 1'b0;
            late_q <= 2'b00;
            timer <= '0;
            edge_count <= '0;
            first_count <= '0;
            second <= 1'b0;
            top_ahead <= 1'b0;
            bit_index <= 3'd3;
            pair_low <= '0;
            good_windows <= '0;
            votes <= '0;
            samples <= '0;
            coarse <= '0;
            fine_acc <= '0;
            reruns <= '0;
            quiet <= '0;
            inj_level_last <= CTRL_RESET[4] && CTRL_RESET[2];
            near_votes <= '0;
            far_votes <= '0;
            track_count <= '0;
            far_sel <= 1'b0;
            sampled <= 1'b0;
            probing <= 1'b0;
            probe_coarse <= '0;
            probe_acc <= '0;
            probe_bit <= '0;
            found <= '0;
            partner_left <= 1'b0;
            best_valid <= 1'b0;
            best_trim <= '0;
            jumping <= 1'b0;
            scanning <= 1'b0;
            scan_up <= 1'b0;
            scan_top <= 1'b0;
            scan_seen <= 1'b0;
        end else begin
            arm_q <= 1'b0;
            late_q <= {late1, late0};
            if (state_q != PD) icp_q <= manual ? manual_icp : icp_for(n, band_q);

            // hold off trim decisions after injection turns off
            inj_level_last <= inj_level;
            if (inj_level_last && !inj_level) quiet <= QUIET_CYCLES;
            else if (quiet != 8'd0) quiet <= quiet - 8'd1;

            if (power_down) begin
                // power down with the codes held and the lock monitor disarmed
                state_q <= PD;
                pd_q <= 1'b1;
                waking <= 1'b0;
                loop_q <= 1'b0;
                inj_run <= 1'b0;
                inj_q <= 1'b0;
                lock_q <= 1'b0;
                fail_q <= 1'b0;
                timer <= '0;
                probing <= 1'b0;
                scanning <= 1'b0;
                jumping <= 1'b0;
                sampled <= 1'b0;
            end else if (state_q == PD) begin
                // wake through the whole bias wait
                state_q <= BIAS;
                pd_q <= 1'b0;
                waking <= 1'b1;
                timer <= '0;
            end else if (!holding && manual && state_q != MANUAL) begin
                // enter manual mode with the written codes
                state_q <= MANUAL;
                band_q <= manual_band;
                run_trim <= manual_trim;
                trim_q <= manual_trim;
                loop_q <= 1'b1;
                inj_run <= 1'b1;
                inj_q <= allow_inj;
                lock_q <= 1'b0;
                fail_q <= 1'b0;
                arm_q <= 1'b1;
                probing <= 1'b0;
                scanning <= 1'b0;
                jumping <= 1'b0;
                sampled <= 1'b0;
                track_count <= '0;
                near_votes <= '0;
                far_votes <= '0;
                far_sel <= 1'b0;
            end else if (!holding && !manual && (!start || (state_q == IDLE && start))) begin
                // stop, or start from band search
                state_q <= start ? BAND : IDLE;
                band_q <= 4'b1000;
                bit_index <= 3'd3;
                timer <= '0;
                edge_count <= '0;
                loop_q <= 1'b0;
                inj_run <= 1'b0;
                inj_q <= 1'b0;
                lock_q <= 1'b0;
                fail_q <= 1'b0;
                probing <= 1'b0;
                scanning <= 1'b0;
                jumping <= 1'b0;
            end else if (!holding && !manual && (restart || state_q == MANUAL
                                                 || (lost && state_q != FAIL))) begin
                // restart from band search with injection off
                state_q <= BAND;
                band_q <= 4'b1000;
                bit_index <= 3'd3;
                timer <= '0;
                edge_count <= '0;
                loop_q <= 1'b0;
                inj_run <= 1'b0;
                inj_q <= 1'b0;
                lock_q <= 1'b0;
                fail_q <= 1'b0;
                probing <= 1'b0;
                scanning <= 1'b0;
                jumping <= 1'b0;
            end else begin
                case (state_q)
                    BIAS: begin
                        if (timer != BIAS_CYCLES - 12'd1) begin
                            timer <= timer + 12'd1;
                        end else if (waking) begin
                            // Hold the last count for one cycle, so that a start or manual
                            // setting written during the wait acts before band search
                            waking <= 1'b0;
                        end else begin
                            state_q <= BAND;
                            band_q <= 4'b1000;
                            bit_index <= 3'd3;
                            timer <= '0;
                            edge_count <= '0;
                        end
                    end

                    BAND: begin
                        // search the band code against 32 edges in 32 cycles
                        timer <= timer + 12'd1;
                        if (timer >= SEARCH_WAIT) edge_count <= count_total;
                        if (timer == BAND_END) begin
                            timer <= '0;
                            edge_count <= '0;
                            if (bit_index == 3'd0) begin
                                state_q <= PAIR;
                                second <= 1'b0;
                                pair_low <= band_kept == 4'd15 ? 4'd14 : band_kept;
                                band_q <= band_kept == 4'd15 ? 4'd14 : band_kept;
                            end else begin
                                band_q <= band_kept | (band_bit >> 1);
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end

                    PAIR: begin
                        // keep the neighbour whose count over 128 cycles is nearer to 128
                        timer <= timer + 12'd1;
                        if (timer >= SEARCH_WAIT) edge_count <= count_total;
                        if (timer == PAIR_END) begin
                            timer <= '0;
                            edge_count <= '0;
                            if (!second) begin
                                second <= 1'b1;
                                first_count <= count_total;
                                band_q <= pair_low + 4'd1;
                            end else begin
                                band_q <= distance(first_count) <= distance(count_total)
                                          ? pair_low : pair_low + 4'd1;
                                state_q <= COUNT_LOCK;
                                loop_q <= 1'b1;
                                good_windows <= '0;
                            end
                        end
                    end

                    COUNT_LOCK: begin
                        // wait for eight windows in a row with exactly 16 edges
                        timer <= timer + 12'd1;
                        if (window_done) good_windows <= window_exact ? good_windows + 4'd1 : 4'd0;
                        if (window_exact && good_windows == 4'd7) begin
                            state_q <= SETTLE;
                            lock_q <= 1'b1;
                            arm_q <= 1'b1;
                            timer <= '0;
                        end else if (timer == LOCK_TIMEOUT - 12'd1) begin
                            state_q <= FAIL;
                            fail_q <= 1'b1;
                        end
                    end

                    SETTLE: begin
                        timer <= timer + 12'd1;
                        if (timer >= {settle, 4'd0}) begin
                            state_q <= COARSE;
                            coarse <= '0;
                            found <= '0;
                            second <= 1'b0;
                            top_ahead <= 1'b0;
                            trim_q <= 8'd0;
                            timer <= '0;
                            votes <= '0;
                            samples <= '0;
                            reruns <= '0;
                        end
                    end

                    COARSE, FINE, VERIFY: begin
                        // take a majority of 16 samples at the trim code held
                        if (timer < SAMPLE_WAIT) begin
                            timer <= timer + 12'd1;
                        end else if (quiet == 8'd0) begin
                            votes <= vote_total;
                            samples <= samples + 5'd1;
                        end
                        if (sample_last) begin
                            timer <= '0;
                            votes <= '0;
                            samples <= '0;
                            case (state_q)
                                COARSE: begin
                                    // find every coarse unit whose fine range holds a falling edge of x0
                                    if (!second && majority) begin
                                        second <= 1'b1;
                                        trim_q <= {coarse, 5'd31};
                                    end else if (coarse != 3'd7) begin
                                        // An edge in the gap between the last unit's top fine code
                                        // and this unit's first counts for the last unit
                                        found <= units_found;
                                        coarse <= coarse + 3'd1;
                                        second <= 1'b0;
                                        top_ahead <= second && majority;
                                        trim_q <= {coarse + 3'd1, 5'd0};
                                    end else if (units_found == 8'd0) begin
                                        state_q <= FAIL;
                                        fail_q <= 1'b1;
                                        trim_q <= run_trim;
                                    end else begin
                                        // search the edge with the most room to both ends
                                        state_q <= FINE;
                                        coarse <= chosen;
                                        partner_left <= !chosen[2] && units_found[~chosen];
                                        best_valid <= 1'b0;
                                        reruns <= '0;
                                        fine_acc <= '0;
                                        bit_index <= 3'd4;
                                        trim_q <= {chosen, 5'b10000};
                                    end
                                end
                                FINE: begin
                                    // binary search for the last code ahead of the edge
                                    fine_acc <= fine_kept;
                                    if (bit_index == 3'd0) begin
                                        state_q <= VERIFY;
                                        second <= 1'b0;
                                        trim_q <= {coarse, fine_kept};
                                    end else begin
                                        bit_index <= bit_index - 3'd1;
                                        trim_q <= {coarse, fine_kept | (fine_bit >> 1)};
                                    end
                                end
                                default: begin
                                    // repeat the last decision, rerun on a change
                                    if (!second && majority) begin
                                        second <= 1'b1;
                                        trim_q <= {coarse, fine_acc == 5'd31 ? 5'd31 : fine_acc + 5'd1};
                                    end else if (verify_done && partner_left) begin
                                        // search the unit at the same distance from the other end
                                        state_q <= FINE;
                                        partner_left <= 1'b0;
                                        best_valid <= 1'b1;
                                        best_trim <= verified;
                                        coarse <= ~coarse;
                                        reruns <= '0;
                                        fine_acc <= '0;
                                        bit_index <= 3'd4;
                                        trim_q <= {~coarse, 5'b10000};
                                    end else if (verify_done) begin
                                        state_q <= LOCKED;
                                        if (best_valid && room(best_trim) >= room(verified)) begin
                                            run_trim <= best_trim;
                                            trim_q <= best_trim;
                                        end else begin
                                            run_trim <= verified;
                                            trim_q <= verified;
                                        end
                                        inj_run <= 1'b1;
                                        inj_q <= allow_inj;
                                        probing <= 1'b0;
                                        scanning <= 1'b0;
                                        jumping <= 1'b0;
                                        sampled <= 1'b0;
                                        track_count <= '0;
                                        near_votes <= '0;
                                        far_votes <= '0;
                                        far_sel <= 1'b0;
                                    end else begin
                                        state_q <= FINE;
                                        reruns <= reruns + 2'd1;
                                        fine_acc <= '0;
                                        bit_index <= 3'd4;
                                        trim_q <= {coarse, 5'b10000};
                                    end
                                end
                            endcase
                        end
                    end

                    LOCKED, MANUAL: begin
                        trim_q <= run_trim;
                        inj_q <= inj_level;
                        if (state_q == MANUAL && manual_write) begin
                            band_q <= manual_band;
                            run_trim <= manual_trim;
                            trim_q <= manual_trim;
                            probing <= 1'b0;
                            scanning <= 1'b0;
                            jumping <= 1'b0;
                        end else if (tracking && phase == 4'd14) begin
                            // The injector retimes trim and inj_en on the falling edge of ref, so the
                            // codes set here apply to the cycle at phase 0, read back at phase 1
                            trim_q <= sample_code;
                            inj_q <= 1'b0;
                            sampled <= 1'b1;
                        end else if (phase == 4'd1 && sampled) begin
                            sampled <= 1'b0;
                            if (!tracking || quiet != 8'd0) begin
                                track_count <= '0;
                                near_votes <= '0;
                                far_votes <= '0;
                                far_sel <= 1'b0;
                                probing <= 1'b0;
                                scanning <= 1'b0;
                                jumping <= 1'b0;
                            end else if (scanning) begin
                                // The code waits at the end of the range meanwhile, so the scan
                                // takes four samples a unit and its fine search eight a bit. A
                                // wrong call next to an edge still lands on that edge, because the
                                // fine ranges overlap, or a step from it, which tracking takes up.
                                votes <= vote_total;
                                samples <= samples + 5'd1;
                                if (samples == SCAN_LAST) begin
                                    votes <= '0;
                                    samples <= '0;
                                    if (scan_found || scan_gap) begin
                                        // search the unit's fine codes for the hand-over
                                        scanning <= 1'b0;
                                        probing <= 1'b1;
                                        jumping <= 1'b1;
                                        if (scan_gap) probe_coarse <= probe_coarse - 3'd1;
                                    end else if (scan_up && !scan_top && scan_ahead) begin
                                        scan_top <= 1'b1;
                                    end else if (scan_end) begin
                                        scanning <= 1'b0;
                                    end else begin
                                        probe_coarse <= scan_up ? probe_coarse + 3'd1 : probe_coarse - 3'd1;
                                        scan_top <= 1'b0;
                                        scan_seen <= scan_up ? scan_top : scan_seen || !scan_ahead;
                                    end
                                end
                            end else if (probing) begin
                                // search the neighbouring coarse unit for the hand-over
                                votes <= vote_total;
                                samples <= samples + 5'd1;
                                if (samples == probe_last) begin
                                    votes <= '0;
                                    samples <= '0;
                                    probe_acc <= probe_kept;
                                    if (probe_bit == 3'd0) begin
                                        probing <= 1'b0;
                                        jumping <= 1'b0;
                                        // Keep the code when the unit above holds no code ahead
                                        // of the edge, which then lies in a gap above this unit
                                        if (jumping || probe_kept != 5'd0 || probe_coarse < run_coarse) begin
                                            run_trim <= {probe_coarse, early_code(probe_kept)};
                                            trim_q <= {probe_coarse, early_code(probe_kept)};
                                        end
                                    end else begin
                                        probe_bit <= probe_bit - 3'd1;
                                    end
                                end
                            end else begin
                                // sample one and two steps later in turn, move when both agree
                                far_sel <= !far_sel;
                                if (far_sel) far_votes <= far_total;
                                else near_votes <= near_total;
                                track_count <= track_count + 5'd1;
                                if (track_count == 5'd31) begin
                                    track_count <= '0;
                                    near_votes <= '0;
                                    far_votes <= '0;
                                    // Probe the neighbouring coarse unit as soon as the fine
                                    // code reaches an end, so the hand-over is ready before the
                                    // edge leaves the fine range
                                    if (near_later && far_later) begin
                                        if (run_fine < FINE_TOP) begin
                                            run_trim <= run_trim + 8'd1;
                                            trim_q <= run_trim + 8'd1;
                                        end
                                        if (run_fine >= FINE_TOP - 5'd1 && run_coarse != 3'd7) begin
                                            probing <= 1'b1;
                                            probe_coarse <= run_coarse + 3'd1;
                                        end
                                    end else if (near_earlier && far_earlier) begin
                                        if (run_fine > 5'd0) begin
                                            run_trim <= run_trim - 8'd1;
                                            trim_q <= run_trim - 8'd1;
                                        end
                                        if (run_fine <= 5'd1 && run_coarse != 3'd0) begin
                                            probing <= 1'b1;
                                            probe_coarse <= run_coarse - 3'd1;
                                        end
                                    end

                                    // look for the edge one output period away at either end
                                    if (look_above || look_below) begin
                                        scanning <= 1'b1;
                                        scan_up <= look_above;
                                        scan_top <= 1'b0;
                                        scan_seen <= 1'b0;
                                        probe_coarse <= look_above ? 3'd1 : 3'd6;
                                    end
                                    probe_acc <= '0;
                                    probe_bit <= 3'd4;
                                    votes <= '0;
                                    samples <= '0;
                                end
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
