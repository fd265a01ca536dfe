`timescale 1ns/1ps

module reset_test;

    localparam real HALF_PERIOD = 5.0;
    localparam real SETTLE_DELAY = 4.0;     // after CKB rising, past the unit delays of the kit cells
    localparam int  PRINT_LIMIT = 20;

    logic        CK = 1'b0;
    logic        CKB = 1'b1;
    logic        RST_N = 1'bx;
    logic [9:0]  D = 'x;
    wire  [62:0] THERM;
    wire  [3:0]  LSB;
    real         OUTP;
    real         OUTN;

    dac_logic encoder (.CKB(CKB), .RST_N(RST_N), .D(D), .THERM(THERM), .LSB(LSB));

    dac_model analog (.CK(CK), .RST_N(RST_N), .THERM(THERM), .LSB(LSB), .OUTP(OUTP), .OUTN(OUTN));

    int unknown_outputs = 0;

    function automatic bit is_unknown_real(input real value);
        return value != value || value > 1e30 || value < -1e30;
    endfunction

    task automatic report(input string label, input string name);
        if (unknown_outputs < PRINT_LIMIT)
            $display("UNKNOWN %s: %s", label, name);
        unknown_outputs++;
    endtask

    // Every bit is compared alone because Icarus reports $isunknown of a concatenation as unknown.
    task automatic count_unknown(input string label);
        for (int k = 0; k < 63; k++)
            if (THERM[k] !== 1'b0 && THERM[k] !== 1'b1)
                report(label, $sformatf("THERM[%0d] is %b", k, THERM[k]));
        for (int i = 0; i < 4; i++)
            if (LSB[i] !== 1'b0 && LSB[i] !== 1'b1)
                report(label, $sformatf("LSB[%0d] is %b", i, LSB[i]));
        if (is_unknown_real(OUTP))
            report(label, $sformatf("OUTP is %f", OUTP));
        if (is_unknown_real(OUTN))
            report(label, $sformatf("OUTN is %f", OUTN));
    endtask

    task automatic clock_cycle();
        #(HALF_PERIOD);
        CK = 1'b1;
        CKB = 1'b0;
        #(HALF_PERIOD);
        CK = 1'b0;
        CKB = 1'b1;
    endtask

    initial begin
        // RESET BEFORE ANY CLOCK EDGE, D UNKNOWN
        #2;
        RST_N = 1'b0;
        #(2 * SETTLE_DELAY);
        count_unknown("reset before clock");

        // CLOCK EDGES WITH RESET HELD
        for (int i = 0; i < 4; i++) begin
            clock_cycle();
            #(SETTLE_DELAY);
            count_unknown($sformatf("reset held, cycle %0d", i + 1));
        end

        // RELEASE WITH KNOWN D
        // Release 1 ns after CK rises, 4 ns ahead of the next CKB rising edge.
        #(HALF_PERIOD - SETTLE_DELAY);
        CK = 1'b1;
        CKB = 1'b0;
        #1;
        D = 10'd700;
        RST_N = 1'b1;
        #(HALF_PERIOD - 1);
        CK = 1'b0;
        CKB = 1'b1;
        for (int i = 0; i < 5; i++) begin
            if (i == 2)
                D = 10'd85;
            clock_cycle();
            #(SETTLE_DELAY);
            count_unknown($sformatf("released, cycle %0d", i + 1));
        end

        if (unknown_outputs > PRINT_LIMIT)
            $display("UNKNOWN %0d more not printed", unknown_outputs - PRINT_LIMIT);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset test done");
        $finish(0);
    end

endmodule
