`timescale 1ns/1ps

module logic_tb;

    logic        CKB = 1'b0;
    logic        RST_N = 1'b1;
    logic [9:0]  D = 10'd0;
    logic [62:0] THERM;
    logic [3:0]  LSB;

    int passed = 0;
    int failed = 0;

    dac_logic dut (.CKB(CKB), .RST_N(RST_N), .D(D), .THERM(THERM), .LSB(LSB));

    always #5 CKB = ~CKB;

    function automatic logic [62:0] expected_therm(input logic [9:0] code);
        for (int k = 1; k <= 63; k++)
            expected_therm[k - 1] = (code[9:4] >= k);
    endfunction

    task automatic check_output(input logic [9:0] code, input string label);
        logic [62:0] therm_expected;
        therm_expected = expected_therm(code);
        if (THERM === therm_expected && LSB === code[3:0]) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s code %0d: THERM %b expected %b, LSB %b expected %b",
                     label, code, THERM, therm_expected, LSB, code[3:0]);
        end
    endtask

    task automatic check_mid_scale(input string label);
        logic known;
        logic match;
        // Reduce with XOR: Icarus reports $isunknown of a concatenation as unknown.
        known = (^{THERM, LSB} !== 1'bx);
        match = (THERM === expected_therm(10'd512)) && (LSB === 4'b0);
        if (known && match) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: THERM %b LSB %b", label, THERM, LSB);
        end
    endtask

    // Drive D on the falling edge so it is stable at the next rising edge.
    task automatic apply(input logic [9:0] code);
        @(negedge CKB);
        D = code;
    endtask

    logic [9:0] history [$];

    initial begin
        // RESET
        #1;
        RST_N = 1'b0;
        #1;
        check_mid_scale("reset before clock");
        repeat (3) @(posedge CKB);
        #1;
        check_mid_scale("reset with clock");
        @(negedge CKB);
        RST_N = 1'b1;

        // ALL MSB CODES, TWO CYCLES EACH
        for (int msb = 0; msb < 64; msb++) begin
            logic [9:0] code;
            code = {msb[5:0], 4'(msb * 7 + 3)};
            apply(code);
            @(posedge CKB);
            @(posedge CKB);
            #1;
            check_output(code, "msb");
        end

        // FULL SWEEP, ONE CODE PER CYCLE
        history.delete();
        for (int code = 0; code < 1024 + 2; code++) begin
            @(negedge CKB);
            if (history.size() == 2)
                check_output(history.pop_front(), "sweep");
            history.push_back(10'(code));
            D = 10'(code);
        end

        // DOWNWARD SWEEP
        history.delete();
        for (int code = 1023; code >= -2; code--) begin
            @(negedge CKB);
            if (history.size() == 2)
                check_output(history.pop_front(), "down");
            history.push_back(10'(code));
            D = 10'(code);
        end

        // ASYNCHRONOUS RESET MID CYCLE
        apply(10'd1023);
        repeat (2) @(posedge CKB);
        #2;
        RST_N = 1'b0;
        #1;
        check_mid_scale("asynchronous reset");
        @(posedge CKB);
        #1;
        check_mid_scale("reset held");
        @(negedge CKB);
        RST_N = 1'b1;
        apply(10'd5);
        repeat (2) @(posedge CKB);
        #1;
        check_output(10'd5, "after reset");

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
