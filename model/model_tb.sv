`timescale 1ns/1ps
// Testbench that runs each seed's element errors through the DAC model.

module model_tb;

    localparam int CODES = 1024;
    localparam int TONE_SAMPLES = 1024;
    localparam real PERIOD_NS = 10.0;           // 100 MS/s
    localparam int TONE_CYCLES_HIGH = 103;      // 10.06 MHz
    localparam int TONE_CYCLES_LOW = 11;        // 1.07 MHz
    localparam int TONE_PREROLL = 4;
    localparam int RECORD_LIMIT = 4096;
    localparam int ALTERNATE_PERIODS = 4;       // square-wave periods per record
    localparam int ALTERNATE_POINTS = 16;       // samples per clock
    localparam int ALTERNATE_PREROLL = 2;
    // Samples sit 3 ps off the phase grid so that none falls on a clock edge
    localparam real SAMPLE_OFFSET_NS = 0.003;

    logic ck = 1'b0;
    logic rst_n = 1'b0;
    logic [62:0] therm = '0;
    logic [3:0] lsb = '0;
    real outp, outn;

    // The ports are brought up to date at each sample instead of on a fine grid
    dac_model #(.REFRESH_NS(0.0)) dut (.CK(ck), .RST_N(rst_n), .THERM(therm), .LSB(lsb), .OUTP(outp), .OUTN(outn));

    int results;
    int tone_code [2][TONE_SAMPLES];
    int record_code [RECORD_LIMIT];
    int record_length = 0;
    int period_code [RECORD_LIMIT];       // the record that run_periods plays

    function automatic int tone_cycles(input int tone);
        return (tone == 0) ? TONE_CYCLES_HIGH : TONE_CYCLES_LOW;
    endfunction

    function automatic logic [62:0] therm_of(input int code);
        return (63'd1 << (code >> 4)) - 63'd1;
    endfunction

    task automatic set_code(input int code);
        therm = therm_of(code);
        lsb = code[3:0];
    endtask

    // One clock from rising edge to rising edge, sampled at `points` evenly
    // spaced phases on whole picoseconds, so every record sees the same sample
    // times. The next code is set at the falling edge, as R2 on CKB does.
    real cycle_samples [ALTERNATE_POINTS];

    task automatic clock_cycle(input int next_code, input int points);
        realtime rise, target;
        bit fallen;
        rise = $realtime;
        ck = 1'b1;
        fallen = 1'b0;
        for (int point = 0; point < points; point++) begin
            target = rise + point * PERIOD_NS / points + SAMPLE_OFFSET_NS;
            if (!fallen && target > rise + PERIOD_NS / 2.0) begin
                #(rise + PERIOD_NS / 2.0 - $realtime);
                ck = 1'b0;
                set_code(next_code);
                fallen = 1'b1;
            end
            #(target - $realtime);
            dut.update_outputs();
            cycle_samples[point] = outn - outp;
        end
        #(rise + PERIOD_NS - $realtime);
    endtask

    task automatic start_run(input int code);
        set_code(code);
        #(PERIOD_NS / 2.0);
    endtask

    // SETTLED RUNS
    task automatic run_settled(input int label);
        real voltage_p, voltage_n;
        $fwrite(results, "dc %0d", label);
        for (int code = 0; code < CODES; code++) begin
            dut.settled_outputs(therm_of(code), code[3:0], voltage_p, voltage_n);
            $fwrite(results, " %.15e", voltage_n - voltage_p);
        end
        $fwrite(results, "\n");
    endtask

    // PERIOD INTEGRALS
    // Each sample is the mean of V(OUTN) - V(OUTP) over one clock period, from
    // a rising edge to the next. The record's last codes run first, so it
    // starts in its periodic state.
    real period_means [RECORD_LIMIT];

    task automatic differential_area(output real area);
        area = dut.area_n_at($realtime) - dut.area_p_at($realtime);
    endtask

    // One clock, with the next code set at the falling edge
    task automatic period_cycle(input int next_code);
        ck = 1'b1;
        #(PERIOD_NS / 2.0);
        ck = 1'b0;
        set_code(next_code);
        #(PERIOD_NS / 2.0);
    endtask

    task automatic run_periods(input int length);
        real area_before, area_after;
        start_run(period_code[length - TONE_PREROLL]);
        differential_area(area_after);
        for (int index = -TONE_PREROLL; index < length; index++) begin
            area_before = area_after;
            period_cycle(period_code[(index + 1 + length) % length]);
            differential_area(area_after);
            if (index >= 0)
                period_means[index] = (area_after - area_before) / PERIOD_NS;
        end
    endtask

    task automatic run_tones(input int label);
        for (int tone = 0; tone < 2; tone++) begin
            for (int sample = 0; sample < TONE_SAMPLES; sample++)
                period_code[sample] = tone_code[tone][sample];
            run_periods(TONE_SAMPLES);
            $fwrite(results, "period %0d %0d", label, tone_cycles(tone));
            for (int sample = 0; sample < TONE_SAMPLES; sample++)
                $fwrite(results, " %.15e", period_means[sample]);
            $fwrite(results, "\n");
        end
    endtask

    task automatic run_record(input int label);
        if (record_length == 0)
            $fatal(1, "model_tb: seed %0d asks for the record, but no +record=FILE was given", label);
        for (int sample = 0; sample < record_length; sample++)
            period_code[sample] = record_code[sample];
        run_periods(record_length);
        $fwrite(results, "record %0d %0d", label, record_length);
        for (int sample = 0; sample < record_length; sample++)
            $fwrite(results, " %.15e", period_means[sample]);
        $fwrite(results, "\n");
    endtask

    // ALTERNATING CODES
    // Codes k + 1 and k alternate at half the sample rate, upper code first.
    // The last record toggles 0 and 1023 for the full-scale step.
    task automatic run_alternate(input int label);
        int lower, upper;
        for (int step = 0; step < CODES; step++) begin
            lower = (step < CODES - 1) ? step : 0;
            upper = (step < CODES - 1) ? step + 1 : CODES - 1;
            $fwrite(results, "alternate %0d %0d %0d %0d", label, lower, upper, ALTERNATE_PERIODS);
            start_run(upper);
            for (int clock = -ALTERNATE_PREROLL; clock < 2 * ALTERNATE_PERIODS; clock++) begin
                clock_cycle((clock % 2 == 0) ? lower : upper, ALTERNATE_POINTS);
                if (clock >= 0)
                    for (int point = 0; point < ALTERNATE_POINTS; point++)
                        $fwrite(results, " %.15e", cycle_samples[point]);
            end
            $fwrite(results, "\n");
        end
    endtask

    // A record file holds its length, then that many codes
    task automatic read_record(input string path);
        int file, code;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        if ($fscanf(file, " %d", record_length) != 1 || record_length <= TONE_PREROLL
            || record_length > RECORD_LIMIT)
            $fatal(1, "model_tb: %s does not begin with a record length", path);
        for (int sample = 0; sample < record_length; sample++) begin
            if ($fscanf(file, " %d", code) != 1 || code < 0 || code >= CODES)
                $fatal(1, "model_tb: %s: code %0d is missing or outside 0..%0d", path, sample, CODES - 1);
            record_code[sample] = code;
        end
        if ($fscanf(file, " %d", code) == 1)
            $fatal(1, "model_tb: %s holds more than %0d codes", path, record_length);
        $fclose(file);
    endtask

    initial begin
        string path, mode;
        int elements, label, blocks;
        real middle;

        if (!$value$plusargs("elements=%s", path))
            $fatal(1, "model_tb: no +elements=FILE");
        elements = $fopen(path, "r");
        if (elements == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        if (!$value$plusargs("out=%s", path))
            $fatal(1, "model_tb: no +out=FILE");
        results = $fopen(path, "w");
        if (results == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        if ($value$plusargs("params=%s", path))
            dut.load_parameters(path);
        if ($value$plusargs("record=%s", path))
            read_record(path);

        // Full-scale sine codes, rounded half up
        middle = (CODES - 1) / 2.0;
        for (int tone = 0; tone < 2; tone++)
            for (int sample = 0; sample < TONE_SAMPLES; sample++)
                tone_code[tone][sample] = $rtoi($floor(middle + middle
                    * $sin(2.0 * 3.14159265358979323846 * tone_cycles(tone) * sample / TONE_SAMPLES) + 0.5));

        // Reset through two clocks before anything is latched
        #(2.0 * PERIOD_NS);
        rst_n = 1'b1;
        #(PERIOD_NS / 2.0);

        blocks = 0;
        while ($fscanf(elements, " seed %d %s", label, mode) == 2) begin
            dut.read_elements(elements, $sformatf("seed %0d", label));
            if (mode == "settled")
                run_settled(label);
            else if (mode == "periods")
                run_tones(label);
            else if (mode == "record")
                run_record(label);
            else if (mode == "alternate")
                run_alternate(label);
            else
                $fatal(1, "model_tb: seed %0d has unknown mode %s", label, mode);
            blocks++;
        end
        if (!$feof(elements))
            $fatal(1, "model_tb: unreadable line after %0d blocks", blocks);
        $fwrite(results, "end of model run, %0d blocks\n", blocks);
        $fclose(results);
        $finish;
    end

endmodule
