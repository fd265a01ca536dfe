`timescale 1ns/1ps

module logic_bench;

    localparam real HALF_PERIOD = 5.0;
    localparam real DATA_DELAY = 1.0;       // D changes after CK rises
    localparam real RESET_DELAY = 2.0;      // mid-cycle reset, before CKB rises
    localparam real SAMPLE_DELAY = 9.0;     // output sampled 8.5 ns after the switch step
    localparam int  LATENCY = 2;            // CK rising edges from D to the switches
    localparam int  MID_CODE = 512;
    localparam int  NEVER = 1 << 30;
    localparam int  MAX_CYCLES = 8192;
    localparam int  PRINT_LIMIT = 10;       // lines for each kind of check

    // IDEAL OUTPUT
    localparam real I_LSB = 9.775e-6;
    localparam real R_LOAD = 50.0;
    localparam real LSB_VOLTS = 2.0 * I_LSB * R_LOAD;
    localparam real TOLERANCE = 0.02 * LSB_VOLTS;   // about 20 uV

    logic        CK = 1'b0;
    logic        CKB = 1'b1;
    logic        RST_N = 1'b1;
    logic [9:0]  D = 10'd1023;
    logic [62:0] THERM;
    logic [3:0]  LSB;
    real         OUTP;
    real         OUTN;

    dac_logic encoder (.CKB(CKB), .RST_N(RST_N), .D(D), .THERM(THERM), .LSB(LSB));

    dac_model analog (.CK(CK), .RST_N(RST_N), .THERM(THERM), .LSB(LSB), .OUTP(OUTP), .OUTN(OUTN));

    // CLOCKS
    always #(HALF_PERIOD) begin
        CK = ~CK;
        CKB = ~CKB;
    end

    // REFERENCE
    function automatic logic [62:0] therm_reference(input logic [9:0] code);
        for (int k = 1; k <= 63; k++)
            therm_reference[k - 1] = (code[9:4] >= k);
    endfunction

    function automatic real output_reference(input logic [9:0] code);
        return (2.0 * code - 1023.0) * I_LSB * R_LOAD;
    endfunction

    // BOOKKEEPING
    int         failures = 0;
    int         cycle = 0;
    int         valid_from = NEVER;     // first cycle of D since the last reset release
    logic [9:0] applied [0:MAX_CYCLES - 1];
    logic [9:0] last_applied = 10'd1023;
    bit         latch_checked [0:63];
    bit         output_checked [0:63];
    real        last_output;
    realtime    edge_time;

    typedef enum {LATCH_CHECK, OUTPUT_CHECK, LATENCY_CHECK} check_kind_t;
    int printed [3] = '{0, 0, 0};
    string kind_name [3] = '{"latch input", "output", "latency"};

    task automatic fail(input check_kind_t kind, input string message);
        if (printed[kind] < PRINT_LIMIT)
            $display("FAIL cycle %0d: %s", cycle, message);
        printed[kind]++;
        failures++;
    endtask

    // The code the latches take at a CK rising edge. After a reset the pipeline holds mid-scale
    // until the first code applied after the release arrives.
    function automatic bit from_data(input int edge_cycle);
        return valid_from != NEVER && edge_cycle - LATENCY >= valid_from;
    endfunction

    function automatic logic [9:0] expected_code(input int edge_cycle);
        return from_data(edge_cycle) ? applied[edge_cycle - LATENCY] : 10'(MID_CODE);
    endfunction

    // CHECKS
    task automatic check_latch_inputs(input logic [9:0] code, input bit count, input string label);
        logic [62:0] therm_expected;
        therm_expected = therm_reference(code);
        if (THERM !== therm_expected)
            fail(LATCH_CHECK, $sformatf("%s code %0d: THERM %h, expected %h",
                                        label, code, THERM, therm_expected));
        if (LSB !== code[3:0])
            fail(LATCH_CHECK, $sformatf("%s code %0d: LSB %b, expected %b",
                                        label, code, LSB, code[3:0]));
        if (count)
            latch_checked[code[9:4]] = 1'b1;
    endtask

    task automatic check_output(input logic [9:0] code, input bit count, input string label);
        real expected;
        expected = output_reference(code);
        last_output = OUTN - OUTP;
        // Written as a negated pass so that a NaN output fails.
        if (!($abs(last_output - expected) <= TOLERANCE))
            fail(OUTPUT_CHECK, $sformatf("%s code %0d: V(OUTN) - V(OUTP) %.6f mV, expected %.6f mV",
                                         label, code, 1e3 * last_output, 1e3 * expected));
        if (count)
            output_checked[code[9:4]] = 1'b1;
    endtask

    // ONE CLOCK CYCLE
    typedef enum {HOLD, ASSERT_RESET, RELEASE_RESET} reset_action_t;

    task automatic run_cycle(input logic [9:0] code, input reset_action_t action = HOLD);
        @(posedge CK);
        edge_time = $realtime;
        cycle++;
        if (cycle >= MAX_CYCLES) begin
            $display("FAIL stimulus longer than %0d cycles", MAX_CYCLES);
            $finish(0);
        end
        check_latch_inputs(expected_code(cycle), from_data(cycle), "latch inputs");

        #(DATA_DELAY);
        D = code;
        applied[cycle] = code;
        last_applied = code;
        if (action == RELEASE_RESET) begin
            RST_N = 1'b1;
            valid_from = cycle;
        end

        #(RESET_DELAY - DATA_DELAY);
        if (action == ASSERT_RESET) begin
            RST_N = 1'b0;
            valid_from = NEVER;
            #0.5;
            check_latch_inputs(10'(MID_CODE), 1'b0, "asynchronous reset");
        end

        #(edge_time + SAMPLE_DELAY - $realtime);
        check_output(expected_code(cycle), from_data(cycle), "output");
    endtask

    // Consecutive codes always differ, so a wrong latency shows at every cycle.
    task automatic apply(input logic [9:0] code);
        if (code != last_applied)
            run_cycle(code);
    endtask

    task automatic hold(input logic [9:0] code, input int cycles);
        repeat (cycles)
            run_cycle(code);
    endtask

    // LATENCY
    // Hold one code until the pipeline is steady, step to another and count the CK rising edges
    // until the model's differential output reaches the new code.
    task automatic measure_latency(input logic [9:0] from, input logic [9:0] to);
        int step_cycle;
        int seen;
        hold(from, LATENCY + 2);
        run_cycle(to);
        step_cycle = cycle;
        seen = -1;
        for (int i = 0; i <= LATENCY + 3; i++) begin
            if (i > 0)
                run_cycle(to);
            if (seen < 0 && $abs(last_output - output_reference(to)) <= TOLERANCE)
                seen = cycle - step_cycle;
        end
        if (seen < 0)
            fail(LATENCY_CHECK, $sformatf("step from code %0d to %0d: not reached in %0d cycles",
                                          from, to, LATENCY + 3));
        else if (seen != LATENCY)
            fail(LATENCY_CHECK, $sformatf("latency from code %0d to %0d: %0d cycles, expected %0d",
                                          from, to, seen, LATENCY));
    endtask

    // STIMULUS
    logic [31:0] random_state = 32'h2545_f491;

    function automatic logic [9:0] next_random();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return random_state[9:0];
    endfunction

    int carries [] = '{511, 512, 511, 0, 1023, 0, 1023, 255, 256, 255, 767, 768, 767,
                       127, 128, 383, 384, 639, 640, 895, 896, 15, 16, 1007, 1008, 512};
    int latency_steps [] = '{0, 1023, 1023, 0, 511, 512, 512, 511, 100, 101, 16, 32, 700, 5};

    initial begin
        int covered;

        // RESET BEFORE ANY CLOCK EDGE
        #1;
        RST_N = 1'b0;
        #1;
        check_latch_inputs(10'(MID_CODE), 1'b0, "reset before clock");

        // RESET HELD WITH CLOCK
        repeat (3)
            run_cycle(10'd1023);
        run_cycle(10'd0, RELEASE_RESET);

        // UPWARD AND DOWNWARD SWEEPS
        for (int code = 1; code < 1024; code++)
            apply(10'(code));
        for (int code = 1022; code >= 0; code--)
            apply(10'(code));

        // EVERY MSB CODE FROM SEVERAL PREVIOUS CODES
        for (int msb = 0; msb < 64; msb++) begin
            logic [9:0] previous [6];
            previous = '{10'd0, 10'd1023, 10'd511, 10'd512,
                         {6'(63 - msb), 4'(msb)}, {6'(msb + 32), 4'(15 - msb)}};
            foreach (previous[i]) begin
                apply(previous[i]);
                apply({6'(msb), 4'(msb * 7 + i * 3)});
            end
        end

        // MAJOR CARRIES
        foreach (carries[i])
            apply(10'(carries[i]));

        // RANDOM CODES
        repeat (600)
            apply(next_random());

        // ASYNCHRONOUS RESET MID-CYCLE
        apply(10'd1023);
        run_cycle(10'd700, ASSERT_RESET);
        run_cycle(10'd3);
        run_cycle(10'd1020);
        run_cycle(10'd5, RELEASE_RESET);
        repeat (40)
            apply(next_random());

        // LATENCY OF MSB, LSB AND CARRY STEPS
        for (int i = 0; i < latency_steps.size(); i += 2)
            measure_latency(10'(latency_steps[i]), 10'(latency_steps[i + 1]));
        hold(10'd300, LATENCY + 1);

        // SUMMARY
        covered = 0;
        for (int msb = 0; msb < 64; msb++)
            covered += (latch_checked[msb] && output_checked[msb]);
        foreach (printed[kind])
            if (printed[kind] > PRINT_LIMIT)
                $display("FAIL %0d more %s failures not printed", printed[kind] - PRINT_LIMIT,
                         kind_name[kind]);
        $display("failures = %0d", failures);
        $display("msb_codes_covered = %0d", covered);
        $display("logic bench done");
        $finish(0);
    end

endmodule
