`timescale 1ns/1ps
// Testbench that prints the default model's outputs at known codes and times.

module model_ideal_tb;

    logic ck = 1'b0;
    logic rst_n = 1'b0;
    logic [62:0] therm = '0;
    logic [3:0] lsb = '0;
    real outp, outn;
    int codes [8] = '{0, 1, 15, 16, 511, 512, 1000, 1023};

    dac_model dut (.CK(ck), .RST_N(rst_n), .THERM(therm), .LSB(lsb), .OUTP(outp), .OUTN(outn));

    task automatic set_code(input int code);
        therm = (63'd1 << (code >> 4)) - 63'd1;
        lsb = code[3:0];
    endtask

    // Latch at the next rising edge, 10 ns apart, and report 9 ns after it
    task automatic clock_and_report(input string name);
        #5 ck = 1'b1;
        #5 ck = 1'b0;
        #4 $display("%s %.15e %.15e", name, outp, outn);
        #1;
    endtask

    initial begin
        // Reset held from time zero, with no falling edge
        #0.4 $display("reset_early %.15e %.15e", outp, outn);
        #4.6 $display("reset %.15e %.15e", outp, outn);
        #15 rst_n = 1'b1;

        for (int index = 0; index < 8; index++) begin
            set_code(codes[index]);
            clock_and_report($sformatf("code_%0d", codes[index]));
        end

        // Sources 2 and 5 with B1, not a thermometer code: 34 LSB on OUTP
        therm = 63'b10010;
        lsb = 4'b0010;
        clock_and_report("sources_2_5");

        // Step from 0 to 1023; the ports follow a 10 ps grid from the step start
        set_code(0);
        clock_and_report("step_from");
        set_code(1023);
        #5 ck = 1'b1;
        #0.495 $display("step_before %.15e %.15e", outp, outn);
        #0.160 $display("step_at_0.15 %.15e %.15e", outp, outn);
        #0.300 $display("step_at_0.45 %.15e %.15e", outp, outn);
        #4.045 ck = 1'b0;
        #4 $display("step_to %.15e %.15e", outp, outn);
        #1;

        // An unknown input gives a value that is not a number
        therm = 'x;
        clock_and_report("unknown");

        // Reset while running: mid-scale again after the same delay
        set_code(1023);
        clock_and_report("before_reset");
        #2 rst_n = 1'b0;
        #0.495 $display("reset_before %.15e %.15e", outp, outn);
        #5 $display("reset_again %.15e %.15e", outp, outn);
        $display("end of ideal run");
        $finish;
    end

endmodule
