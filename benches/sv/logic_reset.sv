// Reset test of the trim logic alone, with the comparator's OK driven by the bench. From
// power-up with TM low, every output must be known from the first clock edge on; then we
// drop TM after each edge of a search, in either half of the clock, and every output must
// be known at once and after. Each output bit seen unknown in a run is counted once.
`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF = 500.0;
    // edges after TM rises, past DONE, so the drops reach the finished state
    localparam int LAST_DROP = 34;

    logic       tck = 1'b0, tm = 1'b0, cmp = 1'bx;
    logic       preset, tdo, done;
    logic [4:0] sar;

    trim_sar search (.tck, .tm, .cmp, .preset, .sar, .tdo, .done);

    string      run_name;
    bit         watching = 1'b0;
    logic [7:0] seen_unknown;
    int         unknown_outputs = 0, samples = 0, runs = 0;
    logic [7:0] pattern = 8'hb5;

    function automatic string bit_name(input int index);
        if (index < 5) return $sformatf("sar[%0d]", index);
        if (index == 5) return "tdo";
        if (index == 6) return "preset";
        return "done";
    endfunction

    task automatic sample(input string when);
        logic [7:0] outputs;
        outputs = {done, preset, tdo, sar};
        samples++;
        for (int index = 0; index < 8; index++)
            if ($isunknown(outputs[index]) && !seen_unknown[index]) begin
                seen_unknown[index] = 1'b1;
                $display("UNKNOWN %s: %s is %b %s, at %0t", run_name, bit_name(index), outputs[index], when, $time);
            end
    endtask

    // any change of an output while it must be known, besides the samples at each edge
    always @(preset, sar, tdo, done) if (watching) sample("on a change");

    task automatic begin_run(input string name);
        run_name = name;
        seen_unknown = '0;
        runs++;
    endtask

    task automatic end_run();
        for (int index = 0; index < 8; index++) unknown_outputs += seen_unknown[index];
    endtask

    task automatic clock_cycle(input string when);
        tck = 1'b1;
        #1;
        if (watching) sample(when);
        #(HALF - 1);
        tck = 1'b0;
        #(HALF);
        if (watching) sample(when);
    endtask

    // OK from an 8-bit LFSR, so the search keeps and drops bits in a varied way
    task automatic next_ok();
        pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
        cmp = pattern[0];
    endtask

    initial begin
        // power-up: TM low and OK unknown; the first edge must clear everything
        begin_run("power-up with TM low");
        #(HALF);
        tck = 1'b1;
        watching = 1'b1;
        #1;
        sample("after the first edge");
        #(HALF - 1);
        tck = 1'b0;
        #(HALF);
        repeat (3) clock_cycle("with TM low");
        end_run();

        // TM dropped after each edge of a search, in the high half and in the low half, with
        // OK unknown from then on
        for (int drop = 0; drop <= LAST_DROP; drop++)
            for (int high = 0; high < 2; high++) begin
                if (drop == 0 && high) continue;
                if (high) begin_run($sformatf("TM dropped after edge %0d, high half", drop));
                else begin_run($sformatf("TM dropped after edge %0d, low half", drop));
                #(HALF / 2);
                tm = 1'b1;
                #(HALF / 2);
                repeat (drop - 1) begin
                    next_ok();
                    clock_cycle("in the search");
                end
                if (drop > 0) begin
                    next_ok();
                    tck = 1'b1;
                    #1;
                    sample("in the search");
                    if (!high) begin
                        #(HALF - 1);
                        tck = 1'b0;
                    end
                end
                #(HALF / 2);

                tm = 1'b0;
                cmp = 1'bx;
                #0.001;
                sample("at once after TM fell");
                #1;
                sample("1 ns after TM fell");
                if (tck) begin
                    #(HALF / 2);
                    tck = 1'b0;
                end
                #(HALF);
                repeat (2) clock_cycle("with TM low");
                end_run();
            end

        watching = 1'b0;
        $display("runs = %0d", runs);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0) $fatal(1, "logic_reset: %0d output bits unknown", unknown_outputs);
        $finish;
    end

endmodule
