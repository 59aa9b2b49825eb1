// Trim controller test
//
// Drives the pump and a model of OUT through each case, records every
// trim code that the controller applies, and checks the codes, DONE and
// FAIL against the case's expected outcome. Prints one line a case.

`timescale 1ns / 1ps

module trim_controller_test;

    // Use short counts so that every case runs in a few thousand cycles
    localparam integer SETTLE = 48;
    localparam integer WINDOW = 16;
    localparam integer HALF = WINDOW / 2;

    // Bound the wait for DONE by a count of pump cycles
    //
    // Eight scanned codes and at most eight final counts, each with a full
    // settle and a window.
    localparam integer LONGEST = 16 * (SETTLE + WINDOW) + 16;
    localparam integer HOLD = 2 * (SETTLE + WINDOW);

    reg pump = 0;
    reg out = 0;
    reg reset = 1;
    wire trim0;
    wire trim1;
    wire trim2;
    wire done;
    wire fail;

    trim_controller #(.SETTLE(SETTLE), .WINDOW(WINDOW)) controller (
        .pump(pump), .out(out), .reset(reset),
        .trim0(trim0), .trim1(trim1), .trim2(trim2),
        .done(done), .fail(fail)
    );

    wire [2:0] code = {trim2, trim1, trim0};

    // Describe OUT for each code
    //
    // A code gives early_edges rising edges a window for its first
    // early_cycles pump cycles after it is applied, and late_edges a window
    // after that. The edges follow a pattern that repeats every WINDOW
    // cycles, so any complete window holds exactly that many.
    integer early_edges [0:7];
    integer early_cycles [0:7];
    integer late_edges [0:7];

    // Give every code one steady rate
    task steady(input integer edges0, input integer edges1, input integer edges2,
                input integer edges3, input integer edges4, input integer edges5,
                input integer edges6, input integer edges7);
        integer index;
        begin
            late_edges[0] = edges0;
            late_edges[1] = edges1;
            late_edges[2] = edges2;
            late_edges[3] = edges3;
            late_edges[4] = edges4;
            late_edges[5] = edges5;
            late_edges[6] = edges6;
            late_edges[7] = edges7;
            for (index = 0; index < 8; index = index + 1) begin
                early_edges[index] = late_edges[index];
                early_cycles[index] = 0;
            end
        end
    endtask

    integer cycle = 0;
    integer applied_cycle = 0;
    reg [2:0] applied_code = 3'd4;
    integer rate;
    integer passed = 0;
    integer failed = 0;
    string codes_seen;
    reg wrong_step;
    reg was_done;

    // Run the pump at 4.8 GHz
    always #0.104167 pump = ~pump;

    // Record each code that the controller applies
    //
    // DONE and FAIL are read as they stood before the edge, since a code
    // that changes after DONE has risen is a wrong step.
    always @(posedge pump) begin
        cycle = cycle + 1;
        was_done = done;
        #0.001;
        if (code !== applied_code) begin
            applied_code = code;
            applied_cycle = cycle;
            codes_seen = {codes_seen, $sformatf("%0d", code)};
            if (was_done)
                wrong_step = 1;
        end
        if (fail && !done)
            wrong_step = 1;
    end

    // Drive OUT from the model, rising at the pump's falling edge
    always @(negedge pump) begin
        if (cycle - applied_cycle < early_cycles[applied_code])
            rate = early_edges[applied_code];
        else
            rate = late_edges[applied_code];
        if (((cycle + 1) * rate) / WINDOW > (cycle * rate) / WINDOW)
            out = 1;
    end
    always @(posedge pump) begin
        out = 0;
    end

    // Start a case from reset
    task start;
        begin
            reset = 1;
            repeat (3) @(posedge pump);
            #0.01;
            codes_seen = $sformatf("%0d", code);
            applied_code = code;
            applied_cycle = cycle;
            wrong_step = 0;
            reset = 0;
        end
    endtask

    // Wait for DONE and check the outcome
    task finish(input string name, input string expected_codes,
                input integer expected_code, input integer expected_fail);
        integer waited;
        reg [2:0] final_code;
        reg final_fail;
        reg held;
        begin
            waited = 0;
            while (!done && waited < LONGEST) begin
                @(posedge pump);
                waited = waited + 1;
            end
            #0.01;
            final_code = code;
            final_fail = fail;
            held = 1;
            repeat (HOLD) begin
                @(posedge pump);
                #0.01;
                if (code !== final_code || fail !== final_fail || done !== 1'b1)
                    held = 0;
            end
            if (done === 1'b1 && held && !wrong_step && codes_seen == expected_codes
                    && final_code == expected_code && final_fail == expected_fail) begin
                passed = passed + 1;
                $display("case %s: pass, codes %s, code %0d, fail %0d, done after %0d cycles",
                    name, codes_seen, final_code, final_fail, waited);
            end else begin
                failed = failed + 1;
                $display("case %s: fail, codes %s (expected %s), code %0d (expected %0d), fail %0d (expected %0d), done %0d after %0d cycles, held %0d, a wrong step %0d",
                    name, codes_seen, expected_codes, final_code, expected_code,
                    final_fail, expected_fail, done, waited, held, wrong_step);
            end
        end
    endtask

    initial begin
        $display("controller: SETTLE %0d, WINDOW %0d pump cycles", SETTLE, WINDOW);

        // Run the scan and the choice
        steady(HALF, HALF, HALF, HALF, HALF, HALF, HALF, HALF);
        start;
        finish("all_divide", "435261704", 4, 0);

        steady(HALF, 0, 0, 0, 0, 0, 0, 0);
        start;
        finish("only_0", "43526170", 0, 0);

        steady(0, 0, 0, 0, 0, 0, 0, HALF);
        start;
        finish("only_7", "435261707", 7, 0);

        steady(0, HALF, HALF, HALF, 0, HALF, HALF, HALF);
        start;
        finish("equal_runs", "435261702", 2, 0);

        steady(0, 0, HALF, HALF, 0, 0, 0, 0);
        start;
        finish("even_below", "435261703", 3, 0);

        steady(0, 0, 0, 0, 0, HALF, HALF, 0);
        start;
        finish("even_above", "435261705", 5, 0);

        steady(0, 0, 0, 0, 0, 0, 0, 0);
        start;
        finish("none", "435261704", 4, 1);

        steady(WINDOW, WINDOW, WINDOW, WINDOW, WINDOW, WINDOW, WINDOW, WINDOW);
        start;
        finish("residue_only", "435261704", 4, 1);

        // Drop a code that passes the scan on leftover oscillation (R12)
        //
        // Code 2 oscillates for 40 cycles after it is applied, long enough
        // for a window that ends its settle and its count, and shorter than
        // the full settle of its final count.
        steady(0, 0, 0, 0, 0, HALF, 0, 0);
        early_edges[2] = HALF;
        early_cycles[2] = 40;
        start;
        finish("leftover_dropped", "4352617025", 5, 0);

        steady(0, 0, 0, 0, 0, 0, 0, 0);
        early_edges[2] = HALF;
        early_cycles[2] = 40;
        start;
        finish("leftover_only", "4352617024", 4, 1);

        // Take a code whose OUT starts at the pump frequency (R13)
        //
        // Code 4 gives an edge a pump cycle for 24 cycles and then divides.
        steady(0, 0, 0, 0, HALF, 0, 0, 0);
        early_edges[4] = WINDOW;
        early_cycles[4] = 24;
        start;
        finish("slow_start", "435261704", 4, 0);

        // Judge windows at and just past W/2 plus or minus 1
        steady(HALF + 2, HALF + 2, HALF + 2, HALF + 2, HALF + 2, HALF + 2, HALF + 2, HALF + 2);
        start;
        finish("two_over", "435261704", 4, 1);

        steady(HALF + 1, HALF + 1, HALF + 1, HALF + 1, HALF + 1, HALF + 1, HALF + 1, HALF + 1);
        start;
        finish("one_over", "435261704", 4, 0);

        steady(HALF - 1, HALF - 1, HALF - 1, HALF - 1, HALF - 1, HALF - 1, HALF - 1, HALF - 1);
        start;
        finish("one_under", "435261704", 4, 0);

        steady(HALF - 2, HALF - 2, HALF - 2, HALF - 2, HALF - 2, HALF - 2, HALF - 2, HALF - 2);
        start;
        finish("two_under", "435261704", 4, 1);

        // Reset in the middle of the scan, at code 5
        steady(HALF, HALF, HALF, HALF, HALF, HALF, HALF, HALF);
        start;
        while (code != 3'd5)
            @(posedge pump);
        repeat (5) @(posedge pump);
        reset = 1;
        repeat (2) @(posedge pump);
        #0.01;
        if (code != 3'd4 || done || fail)
            wrong_step = 1;
        reset = 0;
        finish("reset_mid_scan", "435435261704", 4, 0);

        $display("controller: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
