// Row-column thermometer encoder with two register stages for the 10-bit DAC.
module dac_logic (
    input  logic        CKB,
    input  logic        RST_N,
    input  logic [9:0]  D,
    output logic [62:0] THERM,
    output logic [3:0]  LSB
);

    localparam logic [9:0]  MID_CODE  = 10'b10_0000_0000;
    localparam logic [62:0] MID_THERM = {31'b0, {32{1'b1}}};

    logic [9:0]  code;
    logic [2:0]  low_half;
    logic [2:0]  high_half;
    logic [7:0]  row;       // a_m, a_0 = 1
    logic [8:0]  column;    // b_n, b_0 = 1, b_8 = 0
    logic [62:0] therm_next;

    // INPUT REGISTER
    always_ff @(posedge CKB or negedge RST_N) begin
        if (!RST_N)
            code <= MID_CODE;
        else
            code <= D;
    end

    // ROW AND COLUMN CODES
    assign low_half  = code[6:4];
    assign high_half = code[9:7];

    always_comb begin
        for (int m = 0; m < 8; m++)
            row[m] = (low_half >= 3'(m));
        for (int n = 0; n < 8; n++)
            column[n] = (high_half >= 3'(n));
        column[8] = 1'b0;
    end

    // THERMOMETER MATRIX
    always_comb begin
        for (int n = 0; n < 8; n++)
            for (int m = 0; m < 8; m++)
                if (8*n + m > 0)
                    therm_next[8*n + m - 1] = (row[m] & column[n]) | column[n + 1];
    end

    // OUTPUT REGISTER
    always_ff @(posedge CKB or negedge RST_N) begin
        if (!RST_N) begin
            THERM <= MID_THERM;
            LSB   <= 4'b0;
        end else begin
            THERM <= therm_next;
            LSB   <= code[3:0];
        end
    end

endmodule
