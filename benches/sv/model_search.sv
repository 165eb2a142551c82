// Trim search on the behavioural model: VDD held at +level=V, TM raised, the code read
// serially from TDO. +code=N also prints the model's thresholds at that code.
`timescale 1ns / 1ps

module model_search;

    real        vdd;
    logic       tck = 1'b0, tm = 1'b0;
    logic [4:0] trim = 5'd16;
    logic       preset, tdo, done, ok, resetb;
    logic [4:0] sar;

    sumtrip_model model (.vdd, .trim, .tm, .sar, .preset, .ok, .resetb);
    trim_sar search (.tck, .tm, .cmp(ok), .preset, .sar, .tdo, .done);

    initial begin
        real level;
        int  code, cycles, serial;
        if (!$value$plusargs("level=%f", level)) $fatal(1, "model_search: no +level=V");
        vdd = level;

        // settle at the level with TM low and two clock edges, which reset the logic, then a
        // 1 MHz TCK from 1 us after TM rises
        #100000;
        repeat (2) begin
            tck = 1'b1;
            #500;
            tck = 1'b0;
            #500;
        end
        tm = 1'b1;
        #1000;
        cycles = 0;
        serial = 0;
        while (!done && cycles < 45) begin
            tck = 1'b1;
            #500;
            tck = 1'b0;
            #500;
            cycles++;
            // TDO carries the code MSB first on the five edges before DONE
            if (!done) serial = ((serial << 1) | tdo) & 5'h1f;
        end
        if (!done) $fatal(1, "model_search: DONE did not rise in %0d cycles", cycles);
        if (serial != sar) $fatal(1, "model_search: TDO gave %0d, SAR holds %0d", serial, sar);
        $display("model_code = %0d", sar);
        $display("model_cycles = %0d", cycles - 1);
        if ($value$plusargs("code=%d", code)) begin
            $display("model_vfall_v = %.6f", model.falling_threshold(code));
            $display("model_vrise_v = %.6f", model.rising_threshold(code));
        end
        $display("model_source = %s", model.source);
        $finish;
    end

endmodule
