// Closed loop around sar_logic with an ideal MCS DAC and a comparator model, run from a plan file
`timescale 1ns / 1ps
`default_nettype none

module tb;

    // ports of the DUT
    reg        CLK_SAMPLE = 1'b0;
    wire       COMP_CLK;
    reg        COMP_P     = 1'b0;
    reg        COMP_N     = 1'b0;
    reg        VALID      = 1'b0;
    reg  [2:0] DEL9       = 3'd0;
    reg  [2:0] DEL87      = 3'd0;
    reg  [2:0] DEL65      = 3'd0;
    reg  [2:0] DEL40      = 3'd0;
    wire [8:0] P_UP;
    wire [8:0] P_DOWN;
    wire [9:0] D;
    wire       DONE;

    sar_logic dut (
        .CLK_SAMPLE(CLK_SAMPLE),
        .COMP_CLK  (COMP_CLK),
        .COMP_P    (COMP_P),
        .COMP_N    (COMP_N),
        .VALID     (VALID),
        .DEL9      (DEL9),
        .DEL87     (DEL87),
        .DEL65     (DEL65),
        .DEL40     (DEL40),
        .P_UP      (P_UP),
        .P_DOWN    (P_DOWN),
        .D         (D),
        .DONE      (DONE)
    );

    // late decisions after a cut conversion
    localparam LATE_NONE   = 0;
    localparam LATE_EDGE_P = 1;
    localparam LATE_EDGE_N = 2;
    localparam LATE_RUNT_P = 3;
    localparam LATE_RUNT_N = 4;

    // comparator timing in ns
    localparam real VALID_AFTER_OUTPUT = 0.05;
    localparam real RESET_AFTER_CLOCK  = 0.1;
    localparam real LATE_EDGE_WIDTH    = 1.0;
    localparam real RUNT_WIDTH         = 0.05;

    string  plan_path;
    string  trace_path;
    string  record_path;
    integer plan;
    integer trace = 0;
    integer record;
    integer power_up_ps;

    // conversion under way
    integer input_half;
    integer answers;
    integer decide_ps;
    integer strobes;
    integer generation = 0;
    integer recorded_count = 0;
    reg     recording  = 1'b0;
    reg     watch_loop = 1'b0;
    reg     watch_code = 1'b0;

    // ideal DAC: top-plate difference in half LSB, P_DOWN[k] lowers it by 2^k LSB
    function automatic integer residue();
        integer k;
        residue = input_half;
        for (k = 0; k < 9; k = k + 1) begin
            if (P_UP[k] === 1'b1)
                residue = residue + (2 << k);
            if (P_DOWN[k] === 1'b1)
                residue = residue - (2 << k);
        end
    endfunction

    // comparator: a tie reads 1, and a falling clock cancels a decision still pending
    task automatic decide(input integer id, input reg above);
        #(decide_ps / 1000.0);
        if (id == generation && COMP_CLK === 1'b1) begin
            COMP_P = above;
            COMP_N = !above;
            #(VALID_AFTER_OUTPUT);
            if (id == generation && COMP_CLK === 1'b1)
                VALID = 1'b1;
        end
    endtask

    always @(posedge COMP_CLK) begin
        if (recording)
            $fwrite(record, "strobe %0t %b %b\n", $realtime, P_UP, P_DOWN);
        generation = generation + 1;
        strobes = strobes + 1;
        if (strobes <= answers)
            fork
                decide(generation, residue() >= 0);
            join_none
    end

    // reset, which leaves a late decision that the bench injects to its own timing
    reg late_active = 1'b0;

    task automatic reset_comparator();
        #(RESET_AFTER_CLOCK);
        if (!late_active) begin
            COMP_P = 1'b0;
            COMP_N = 1'b0;
            VALID  = 1'b0;
        end
    endtask

    always @(negedge COMP_CLK) begin
        generation = generation + 1;
        fork
            reset_comparator();
        join_none
    end

    // a hung decision that resolves after CLK_SAMPLE has risen
    task automatic resolve_late(input integer kind, input integer offset_ps);
        #(offset_ps / 1000.0);
        late_active = 1'b1;
        COMP_P = kind == LATE_EDGE_P || kind == LATE_RUNT_P;
        COMP_N = kind == LATE_EDGE_N || kind == LATE_RUNT_N;
        VALID  = 1'b1;
        if (kind == LATE_RUNT_P || kind == LATE_RUNT_N)
            #(RUNT_WIDTH);
        else
            #(LATE_EDGE_WIDTH);
        COMP_P = 1'b0;
        COMP_N = 1'b0;
        VALID  = 1'b0;
        late_active = 1'b0;
    endtask

    // trace of every port
    task automatic write_trace();
        if (trace != 0)
            $fwrite(trace, "%0t %b %b %b %b %b %b %b %b %b\n", $realtime,
                    CLK_SAMPLE, COMP_CLK, VALID, COMP_P, COMP_N, P_UP, P_DOWN, D, DONE);
    endtask

    always @(CLK_SAMPLE or COMP_CLK or VALID or COMP_P or COMP_N or P_UP or P_DOWN or D or DONE)
        write_trace();

    // X or Z on an output while recording
    task automatic look();
        if (watch_loop && ^COMP_CLK === 1'bx)
            $fwrite(record, "unknown %0t COMP_CLK %b\n", $realtime, COMP_CLK);
        if (watch_loop && ^P_UP === 1'bx)
            $fwrite(record, "unknown %0t P_UP %b\n", $realtime, P_UP);
        if (watch_loop && ^P_DOWN === 1'bx)
            $fwrite(record, "unknown %0t P_DOWN %b\n", $realtime, P_DOWN);
        if (watch_loop && ^DONE === 1'bx)
            $fwrite(record, "unknown %0t DONE %b\n", $realtime, DONE);
        if (watch_code && ^D === 1'bx)
            $fwrite(record, "unknown %0t D %b\n", $realtime, D);
    endtask

    always @(COMP_CLK or P_UP or P_DOWN or DONE or D)
        look();

    // plan
    integer code;
    integer high_ps;
    integer low_ps;
    integer del9;
    integer del87;
    integer del65;
    integer del40;
    integer late;
    integer late_ps;
    integer recorded;
    integer fields;
    integer cut_late = LATE_NONE;
    integer cut_late_ps = 0;
    reg     previous_recorded = 1'b0;
    reg     done_before_edge;
    realtime rise_time;

    integer plan_line = 0;

    // tracking, which registers the previous conversion
    task automatic start_tracking();
        fork
            if (cut_late != LATE_NONE)
                resolve_late(cut_late, cut_late_ps);
        join_none
        done_before_edge = DONE;
        CLK_SAMPLE = 1'b1;
        rise_time = $realtime;
    endtask

    task automatic end_tracking();
        if (previous_recorded) begin
            $fwrite(record, "end %0t %b %b\n", rise_time, D, done_before_edge);
            recorded_count = recorded_count + 1;
            watch_code = 1'b1;
            look();
        end
        recording = 1'b0;
    endtask

    initial begin
        $timeformat(-12, 0, "", 0);
        if (!$value$plusargs("plan=%s", plan_path) || !$value$plusargs("trace=%s", trace_path)
                || !$value$plusargs("record=%s", record_path)) begin
            $display("tb: needs +plan=, +trace= and +record=");
            $fatal(1);
        end
        if (!$value$plusargs("power_up_ps=%d", power_up_ps))
            power_up_ps = 20000;
        plan = $fopen(plan_path, "r");
        trace = $fopen(trace_path, "w");
        record = $fopen(record_path, "w");
        if (plan == 0 || trace == 0 || record == 0) begin
            $display("tb: can't open the plan, trace or record file");
            $fatal(1);
        end
        $fwrite(record, "sar_logic record 1\n");
        write_trace();

        // The comparator answers every strobe while the logic starts from its power-up state.
        input_half = 1;
        answers = 1 << 30;
        decide_ps = 200;
        strobes = 0;
        #(power_up_ps / 1000.0);

        forever begin
            fields = $fscanf(plan, "%d %d %d %d %d %d %d %d %d %d %d %d %d\n", code, input_half, high_ps,
                             low_ps, answers, decide_ps, del9, del87, del65, del40, late, late_ps, recorded);
            if (fields == -1)
                break;
            plan_line = plan_line + 1;
            if (fields != 13) begin
                $display("tb: plan line %0d has %0d fields", plan_line, fields);
                $fatal(1);
            end

            start_tracking();
            DEL9 = del9;
            DEL87 = del87;
            DEL65 = del65;
            DEL40 = del40;
            #(high_ps / 1000.0);
            end_tracking();

            // conversion
            strobes = 0;
            cut_late = late;
            cut_late_ps = late_ps;
            previous_recorded = recorded;
            if (recorded) begin
                $fwrite(record, "conversion %0d\n", code);
                recording = 1'b1;
            end
            CLK_SAMPLE = 1'b0;

            // The outputs are watched from 1 ps after the first recorded falling edge, once the
            // zero-delay logic has settled from it.
            if (recorded && !watch_loop)
                fork
                    begin
                        #0.001;
                        watch_loop = 1'b1;
                        look();
                    end
                join_none
            #(low_ps / 1000.0);
        end

        start_tracking();
        #12.5;
        end_tracking();
        CLK_SAMPLE = 1'b0;
        #5;
        $fwrite(record, "total %0d\n", recorded_count);
        $fclose(record);
        $fclose(trace);
        $finish;
    end

endmodule

`default_nettype wire
