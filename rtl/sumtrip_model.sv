// Real-number behavioural model of the sumtrip macro, for the trim logic's benches and
// for records too long for the transistors. VDD is a real input and every figure comes
// from a table that block runs at one corner wrote (+tables=FILE): the divider's ratio at
// each code, VREF and the comparator's trip points against VDD, its delay against
// overdrive, the bandgap's start-up and the release delay. We step it in fixed time steps.
`timescale 1ns / 1ps

module sumtrip_model #(
    parameter real STEP_NS = 10.0
) (
    input  real        vdd,
    input  logic [4:0] trim,
    input  logic       tm,
    input  logic [4:0] sar,
    input  logic       preset,
    output logic       ok,
    output logic       resetb
);

    localparam int ROWS = 24;

    // tables from the block runs
    string source = "unset";
    string corner = "unset";
    real   temp;
    real   ratio [32];

    // tables against VDD or overdrive, one row each: x, then y
    localparam int VREF = 0, FALL = 1, RISE = 2, DELAY = 3, RELEASE = 4;
    real   table_x [5][ROWS];
    real   table_y [5][ROWS];
    int    rows [5];
    real   bandgap_valid_vdd;
    real   bandgap_start;
    real   vref_tau;
    real   vref_bypass;

    // state
    real  vtap, vref, overdrive;
    real  bandgap_age, decision, release_age;
    logic bandgap_valid;
    logic [4:0] code;

    // piecewise-linear reading of a table, held flat past its ends
    function automatic real lookup(input int table_index, input real x);
        int last = rows[table_index] - 1;
        if (x <= table_x[table_index][0]) return table_y[table_index][0];
        for (int row = 1; row <= last; row++)
            if (x <= table_x[table_index][row])
                return table_y[table_index][row - 1] + (table_y[table_index][row] - table_y[table_index][row - 1])
                       * (x - table_x[table_index][row - 1]) / (table_x[table_index][row] - table_x[table_index][row - 1]);
        return table_y[table_index][last];
    endfunction

    function automatic real vref_at(input real supply);
        return lookup(VREF, supply);
    endfunction

    function automatic real fall_at(input real supply);
        return lookup(FALL, supply);
    endfunction

    function automatic real rise_at(input real supply);
        return lookup(RISE, supply);
    endfunction

    function automatic real decision_delay(input real drive);
        return lookup(DELAY, drive);
    endfunction

    function automatic real release_delay(input real supply);
        return lookup(RELEASE, supply);
    endfunction

    function automatic void add_row(input int table_index, input real x, input real y);
        if (rows[table_index] >= ROWS) $fatal(1, "sumtrip_model: more than %0d rows in a table", ROWS);
        if (rows[table_index] > 0 && x <= table_x[table_index][rows[table_index] - 1])
            $fatal(1, "sumtrip_model: table rows out of order at %g", x);
        table_x[table_index][rows[table_index]] = x;
        table_y[table_index][rows[table_index]] = y;
        rows[table_index]++;
    endfunction

    // VDD at which VTAP - VREF meets a trip point, at rest; bisected to 10 uV
    function automatic real threshold(input int at_code, input bit rising);
        real low = 1.0, high = 2.2, supply, margin;
        for (int step = 0; step < 40; step++) begin
            supply = 0.5 * (low + high);
            margin = ratio[at_code] * supply - vref_at(supply) - (rising ? rise_at(supply) : fall_at(supply));
            if (margin > 0.0) high = supply;
            else low = supply;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real falling_threshold(input int at_code);
        return threshold(at_code, 1'b0);
    endfunction

    function automatic real rising_threshold(input int at_code);
        return threshold(at_code, 1'b1);
    endfunction

    // reading the tables
    task automatic read_tables(input string path);
        int    file, count, fields, index;
        string line, key, rest;
        real   first, second, third;
        logic [31:0] seen;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sumtrip_model: cannot open tables %s", path);
        seen = '0;
        foreach (rows[index]) rows[index] = 0;
        bandgap_valid_vdd = -1.0;
        bandgap_start = -1.0;
        vref_tau = -1.0;
        vref_bypass = -1.0;

        // every line is a key and exactly its fields; a trailing word means a garbled number
        while ($fgets(line, file) > 0) begin
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.substr(0, 0) == "#") continue;
            if (key == "source") begin
                fields = 2;
                count = $sscanf(line, "%s %s %s", key, source, rest);
            end else if (key == "corner") begin
                fields = 2;
                count = $sscanf(line, "%s %s %s", key, corner, rest);
            end else if (key == "temp") begin
                fields = 2;
                count = $sscanf(line, "%s %f %s", key, temp, rest);
            end else if (key == "ratio") begin
                fields = 3;
                count = $sscanf(line, "%s %d %f %s", key, index, first, rest);
                if (count == fields) begin
                    if (index < 0 || index > 31 || seen[index])
                        $fatal(1, "sumtrip_model: ratio line for a wrong or repeated code: '%s'", line);
                    ratio[index] = first;
                    seen[index] = 1'b1;
                end
            end else if (key == "vref" || key == "delay" || key == "release") begin
                fields = 3;
                count = $sscanf(line, "%s %f %f %s", key, first, second, rest);
                if (count == fields) add_row(key == "vref" ? VREF : key == "delay" ? DELAY : RELEASE, first, second);
            end else if (key == "trip") begin
                fields = 4;
                count = $sscanf(line, "%s %f %f %f %s", key, first, second, third, rest);
                if (count == fields) begin
                    add_row(FALL, first, second);
                    add_row(RISE, first, third);
                end
            end else if (key == "bandgap_valid_vdd") begin
                fields = 2;
                count = $sscanf(line, "%s %f %s", key, bandgap_valid_vdd, rest);
            end else if (key == "bandgap_start") begin
                fields = 2;
                count = $sscanf(line, "%s %f %s", key, bandgap_start, rest);
            end else if (key == "vref_tau") begin
                fields = 2;
                count = $sscanf(line, "%s %f %s", key, vref_tau, rest);
            end else if (key == "vref_bypass") begin
                fields = 2;
                count = $sscanf(line, "%s %f %s", key, vref_bypass, rest);
            end else begin
                $fatal(1, "sumtrip_model: unknown table line '%s'", line);
            end
            if (count != fields) $fatal(1, "sumtrip_model: garbled table line '%s'", line);
        end
        $fclose(file);
        if (seen != '1 || rows[VREF] < 1 || rows[FALL] < 1 || rows[DELAY] < 1 || rows[RELEASE] < 1
            || bandgap_valid_vdd < 0.0 || bandgap_start < 0.0 || vref_tau <= 0.0 || vref_bypass < 0.0)
            $fatal(1, "sumtrip_model: %s lacks a table (codes %b, vref %0d, trip %0d, delay %0d, release %0d rows)",
                   path, seen, rows[VREF], rows[FALL], rows[DELAY], rows[RELEASE]);
    endtask

    initial begin
        string path;
        if (!$value$plusargs("tables=%s", path)) $fatal(1, "sumtrip_model: no +tables=FILE");
        read_tables(path);
        vref = 0.0;
        bandgap_age = 0.0;
        decision = 0.0;
        release_age = 0.0;
        bandgap_valid = 1'b0;
        ok = 1'b0;
        resetb = 1'b0;
    end

    // code select, as the divider's inverters do it
    assign code = tm ? sar : trim;

    always #(STEP_NS) begin
        real step, target;
        step = STEP_NS * 1e-9;

        // bandgap: valid once VDD has held above its level for the start-up time
        if (vdd >= bandgap_valid_vdd) bandgap_age += step;
        else bandgap_age = 0.0;
        bandgap_valid = bandgap_age >= bandgap_start;

        // VREF through its low-pass, which a switch shorts until vref_bypass after start-up
        target = bandgap_valid ? vref_at(vdd) : 0.0;
        if (bandgap_age < bandgap_start + vref_bypass) vref = target;
        else vref += (target - vref) * (1.0 - $exp(-step / vref_tau));

        // comparator: a decision builds up at the rate its overdrive allows
        vtap = ratio[code] * vdd;
        if (tm && preset) begin
            ok = 1'b1;
            decision = 0.0;
        end else begin
            overdrive = ok ? fall_at(vdd) - (vtap - vref) : (vtap - vref) - rise_at(vdd);
            if (overdrive > 0.0) begin
                decision += step / decision_delay(overdrive);
                if (decision >= 1.0) begin
                    ok = !ok;
                    decision = 0.0;
                end
            end else begin
                decision = 0.0;
            end
        end

        // release delay: RESETB waits for OK and a valid reference, and falls at once
        if (ok && bandgap_valid) release_age += step;
        else release_age = 0.0;
        resetb = release_age >= release_delay(vdd);
    end

endmodule
