// Long records on the behavioural model. +record=codes prints the at-rest falling and rising
// thresholds of every code; +record=release ramps VDD from 0 to 1.8 V in +ramp_us=T with the
// trim pins at +code=N and prints the release of RESETB after VDD passes the rising threshold,
// stopping with an error where RESETB rises more than once.
`timescale 1ns / 1ps

module model_records;

    real        vdd = 0.0;
    logic [4:0] trim = 5'd16;
    logic       tm = 1'b0, preset = 1'b0;
    logic [4:0] sar = 5'd0;
    logic       ok, resetb;

    sumtrip_model model (.vdd, .trim, .tm, .sar, .preset, .ok, .resetb);

    initial begin
        string record;
        int    code;
        real   ramp_us, rising, crossed_ns, released_ns, highest_early;
        int    rises;
        logic  last;
        if (!$value$plusargs("record=%s", record)) $fatal(1, "model_records: no +record=");
        #1;

        if (record == "codes") begin
            for (int index = 0; index < 32; index++)
                $display("code %0d vfall_v %.6f vrise_v %.6f", index, model.falling_threshold(index),
                         model.rising_threshold(index));
        end else if (record == "release") begin
            if (!$value$plusargs("ramp_us=%f", ramp_us)) $fatal(1, "model_records: no +ramp_us=");
            if (!$value$plusargs("code=%d", code)) $fatal(1, "model_records: no +code=");
            trim = code;
            rising = model.rising_threshold(code);
            crossed_ns = -1.0;
            released_ns = -1.0;
            highest_early = 0.0;

            // 10 ns steps of the ramp, then 1.8 V held until 200 us after RESETB rises or 1 ms has
            // passed; every rising edge of RESETB is counted, since a runt would be a second one
            rises = 0;
            last = 1'b0;
            for (real time_ns = 0.0; time_ns < ramp_us * 1000.0 + 1.0e6
                 && (released_ns < 0.0 || $realtime < released_ns + 2.0e5); time_ns += 10.0) begin
                vdd = time_ns >= ramp_us * 1000.0 ? 1.8 : 1.8 * time_ns / (ramp_us * 1000.0);
                #10;
                if (crossed_ns < 0.0 && vdd >= rising) crossed_ns = $realtime;
                if (resetb && released_ns < 0.0) released_ns = $realtime;
                if (crossed_ns < 0.0 && resetb) highest_early = vdd;
                if (resetb && !last) rises++;
                last = resetb;
            end
            if (released_ns < 0.0) $fatal(1, "model_records: RESETB not released 1 ms after a %g us ramp", ramp_us);
            if (rises != 1) $fatal(1, "model_records: RESETB rose %0d times after a %g us ramp", rises, ramp_us);
            $display("ramp_us %g rising_v %.6f crossed_us %.3f released_us %.3f release_us %.3f early_release_v %.4f",
                     ramp_us, rising, crossed_ns / 1000.0, released_ns / 1000.0, (released_ns - crossed_ns) / 1000.0,
                     highest_early);
        end else begin
            $fatal(1, "model_records: unknown record %s", record);
        end
        $finish;
    end

endmodule
