// Self-checking bench of the trim search around the behavioural model (+tables=FILE). Each
// search runs at a VDD level taken from the model's own at-rest falling thresholds and is
// judged against the exhaustive best over all 32 codes, also with TM dropped in mid-search,
// TCK stopped for a while or OK glitching in the preset cycle. Each failed check prints a
// line, and the run ends with the counts of checks and failures.
`timescale 1ns / 1ps

module logic_bench;

    localparam real HALF = 500.0;
    localparam int WATCH = 48;
    localparam int MOST_CYCLES = 40;

    // disturbances
    localparam int NONE = 0, TM_DROP = 1, TCK_STOP = 2, OK_GLITCH = 3;

    real        vdd = 1.6;
    logic       tck = 1'b0, tm = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       preset, tdo, done, ok, resetb;
    logic [4:0] sar;

    sumtrip_model model (.vdd, .trim, .tm, .sar, .preset, .ok, .resetb);
    trim_sar search (.tck, .tm, .cmp(ok), .preset, .sar, .tdo, .done);

    real  falling [32];
    int   checks = 0, failures = 0, searches = 0;

    // what one search showed, counted from the last rise of TM
    int   edges, done_edge, done_rises, presets;
    logic tdo_after [WATCH + 1];

    always @(posedge done) done_rises++;
    always @(posedge preset) presets++;

    task automatic check(input bit passed, input string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    // nearest at-rest falling threshold; the lower code wins a tie
    function automatic int exhaustive_best(input real level);
        int best = 0;
        for (int code = 1; code < 32; code++)
            if (distance(falling[code], level) < distance(falling[best], level)) best = code;
        return best;
    endfunction

    task automatic outputs_cleared(input string name, input string when);
        check(preset === 1'b0 && sar === 5'd0 && tdo === 1'b0 && done === 1'b0,
              $sformatf("%s: outputs not all 0 with TM low %s (preset %b, sar %b, tdo %b, done %b)",
                        name, when, preset, sar, tdo, done));
    endtask

    // clock halves
    task automatic rising_edge();
        tck = 1'b1;
        #1;
        if (tm) begin
            edges++;
            if (edges <= WATCH) tdo_after[edges] = tdo;
            if (done === 1'b1 && done_edge < 0) done_edge = edges;
        end
    endtask

    task automatic raise_tm();
        tm = 1'b1;
        edges = 0;
        done_edge = -1;
        done_rises = 0;
        presets = 0;
        foreach (tdo_after[index]) tdo_after[index] = 1'bx;
    endtask

    // VDD moves with TM low, and TM rises once VREF has come to rest within 1 uV
    task automatic settle(input real level);
        tm = 1'b0;
        vdd = level;
        repeat (2) begin
            #(HALF);
            rising_edge();
            #(HALF - 1);
            tck = 1'b0;
        end
        while (!model.bandgap_valid || distance(model.vref, model.vref_at(vdd)) > 1e-6) #(2 * HALF);

        // Clock edges land 5 ns off the model's 10 ns steps, so the logic never samples OK in
        // the time step in which the model updates it.
        #(HALF / 2 + 15.0 - ($realtime - 10.0 * $floor($realtime / 10.0)));
        raise_tm();
        #(HALF / 2);
    endtask

    // TM low for some clock edges, then up again half a cycle ahead of the next edge; the
    // cycles around the drop come out longer than the rest
    task automatic drop_tm(input string name, input int edges_low);
        tm = 1'b0;
        #1;
        outputs_cleared(name, "at once");
        if (tck) begin
            #(HALF / 2);
            tck = 1'b0;
        end
        repeat (edges_low) begin
            #(HALF);
            rising_edge();
            outputs_cleared(name, "after a clock edge");
            #(HALF - 1);
            tck = 1'b0;
        end
        #(HALF / 2);
        raise_tm();
        #(HALF / 2);
    endtask

    task automatic glitch_ok(input logic level, input real offset, input real width);
        fork
            begin
                #(offset);
                if (level) force model.ok = 1'b1;
                else force model.ok = 1'b0;
                #(width);
                release model.ok;
            end
        join_none
    endtask

    // One search at a level, with one disturbance after edge `at` (or in preset cycle `at`
    // for a glitch). `option` is the cycles TM stays low, the length of a clock stop in us,
    // or the glitch's offset in ns into the preset cycle; `high` picks the half of the cycle
    // (TM drop, clock stop) or the forced level (glitch).
    task automatic run_search(input string name, input real level, input int kind = NONE,
                              input int at = 0, input int option = 0, input bit high = 1'b0);
        bit   disturbed = 1'b0;
        int   best, serial;
        logic [4:0] code;

        settle(level);
        while (edges < WATCH) begin
            rising_edge();
            if (!disturbed && kind == OK_GLITCH && presets == at && preset === 1'b1) begin
                glitch_ok(high, option - 1, 100.0);
                disturbed = 1'b1;
            end
            if (!disturbed && kind != OK_GLITCH && edges == at && high) begin
                disturbed = 1'b1;
                if (kind == TCK_STOP) #(option * 1000.0);
                if (kind == TM_DROP) begin
                    #(HALF / 4);
                    drop_tm(name, option);
                    continue;
                end
            end
            #(HALF - 1);
            tck = 1'b0;
            if (!disturbed && kind != OK_GLITCH && edges == at && !high) begin
                disturbed = 1'b1;
                if (kind == TCK_STOP) #(option * 1000.0);
                if (kind == TM_DROP) begin
                    #(HALF / 4);
                    drop_tm(name, option);
                    continue;
                end
            end
            #(HALF);
        end
        searches++;

        // judging
        best = exhaustive_best(level);
        code = sar;
        check(kind == NONE || disturbed, $sformatf("%s: the disturbance never happened", name));
        check(done_rises == 1, $sformatf("%s: DONE rose %0d times", name, done_rises));
        check(done_edge > 0 && done_edge - 1 <= MOST_CYCLES,
              $sformatf("%s: last bit on TDO at edge %0d, more than %0d cycles", name, done_edge - 1, MOST_CYCLES));
        serial = 0;
        if (done_edge > 5)
            for (int index = done_edge - 5; index < done_edge; index++) serial = (serial << 1) | tdo_after[index];
        check(done_edge > 5 && !$isunknown(code) && serial === int'(code),
              $sformatf("%s: TDO gave %0d, SAR holds %0d", name, serial, code));
        check(!$isunknown(code) && (int'(code) - best <= 1 && best - int'(code) <= 1),
              $sformatf("%s: found code %0d, exhaustive best %0d (level %.5f V, best at %.5f V)",
                        name, code, best, level, falling[best]));
    endtask

    // levels that the disturbed searches cycle through: a mix of kept and dropped bits
    int spread [7] = '{21, 10, 26, 5, 19, 12, 15};

    function automatic real spread_level(input int index);
        int code = spread[index % 7];
        return code == 15 ? 0.5 * (falling[15] + falling[16]) : falling[code];
    endfunction

    // disturbances' edges and offsets
    int tm_points [13] = '{1, 2, 5, 6, 9, 11, 14, 21, 26, 27, 30, 31, 40};
    int stop_points [9] = '{1, 3, 5, 6, 16, 26, 28, 30, 31};
    int offsets [3] = '{100, 450, 850};

    initial begin
        int case_index;

        #1;
        for (int code = 0; code < 32; code++) falling[code] = model.falling_threshold(code);
        $display("model tables: source %s, corner %s; code 0 falls at %.5f V, code 31 at %.5f V",
                 model.source, model.corner, falling[0], falling[31]);
        for (int code = 1; code < 32; code++)
            check(falling[code] > falling[code - 1],
                  $sformatf("falling threshold of code %0d (%.5f V) not above code %0d's (%.5f V)",
                            code, falling[code], code - 1, falling[code - 1]));

        // best code at each code, between codes and past both ends
        for (int code = 0; code < 32; code++)
            run_search($sformatf("level at code %0d", code), falling[code]);
        for (int code = 0; code < 31; code++)
            run_search($sformatf("level between codes %0d and %0d", code, code + 1),
                       0.5 * (falling[code] + falling[code + 1]));
        run_search("level below code 0", falling[0] - 3.0 * (falling[1] - falling[0]));
        run_search("level above code 31", falling[31] + 3.0 * (falling[31] - falling[30]));

        // TM dropped and raised again: in the high half with no clock edge while low, and in
        // the low half with three clock edges while low
        case_index = 0;
        foreach (tm_points[index]) begin
            run_search($sformatf("TM dropped after edge %0d, high half, no edge low", tm_points[index]),
                       spread_level(case_index++), TM_DROP, tm_points[index], 0, 1'b1);
            run_search($sformatf("TM dropped after edge %0d, low half, 3 edges low", tm_points[index]),
                       spread_level(case_index++), TM_DROP, tm_points[index], 3, 1'b0);
        end

        // TCK stopped and resumed
        foreach (stop_points[index]) begin
            run_search($sformatf("TCK stopped high 20 us after edge %0d", stop_points[index]),
                       spread_level(case_index++), TCK_STOP, stop_points[index], 20, 1'b1);
            run_search($sformatf("TCK stopped low 200 us after edge %0d", stop_points[index]),
                       spread_level(case_index++), TCK_STOP, stop_points[index], 200, 1'b0);
        end

        // OK forced for 100 ns in each bit's preset cycle
        for (int cycle = 1; cycle <= 5; cycle++)
            foreach (offsets[index]) begin
                run_search($sformatf("OK forced low at +%0d ns in preset cycle %0d", offsets[index], cycle),
                           spread_level(case_index++), OK_GLITCH, cycle, offsets[index], 1'b0);
                run_search($sformatf("OK forced high at +%0d ns in preset cycle %0d", offsets[index], cycle),
                           spread_level(case_index++), OK_GLITCH, cycle, offsets[index], 1'b1);
            end

        $display("searches = %0d", searches);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "logic_bench: %0d checks failed", failures);
        $finish;
    end

endmodule
