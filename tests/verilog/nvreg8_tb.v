// ------------------------------------------------------------------------------
// nvreg8_tb.v : replays port vectors on the nvreg8 model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module nvreg8_tb;

    localparam integer BITS    = 8;
    localparam integer STEP_NS = 10;
    localparam integer FIELDS  = 12;

    reg  [BITS-1:0] d;
    reg             set;
    reg             re;
    reg             we;
    reg             erase;
    reg             sl;
    reg             vdd;
    reg             vss;
    real            cg;
    wire [BITS-1:0] q;

    nvreg8 dut (
        .D0(d[0]), .D1(d[1]), .D2(d[2]), .D3(d[3]), .D4(d[4]), .D5(d[5]), .D6(d[6]), .D7(d[7]),
        .Q0(q[0]), .Q1(q[1]), .Q2(q[2]), .Q3(q[3]), .Q4(q[4]), .Q5(q[5]), .Q6(q[6]), .Q7(q[7]),
        .SET(set), .RE(re), .WE(we), .ERASE(erase), .CG(cg), .SL(sl), .VDD(vdd), .VSS(vss)
    );

    reg [8*1024-1:0] path;
    reg [BITS-1:0]   expected;
    integer          file;
    integer          found;
    integer          line;
    integer          check;
    integer          vectors;
    integer          checks;

    // One vector a line: sequence line, D, SET, RE, WE, ERASE, SL, VDD, VSS,
    // CG in V, check flag, expected Q (0, 1 or x for each bit)
    initial begin
        if (!$value$plusargs("vectors=%s", path))
            $fatal(1, "no +vectors=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %0s", path);
        vectors = 0;
        checks  = 0;

        // Lets the model's processes start before the first vector
        #1;

        while (!$feof(file)) begin
            found = $fscanf(file, "%d %b %b %b %b %b %b %b %b %f %d %b\n",
                            line, d, set, re, we, erase, sl, vdd, vss, cg, check, expected);
            if (found != FIELDS)
                $fatal(1, "vector %0d: %0d of %0d fields", vectors + 1, found, FIELDS);
            vectors = vectors + 1;
            #STEP_NS;
            if (check != 0) begin
                checks = checks + 1;
                if (q !== expected)
                    $fatal(1, "sequence line %0d: Q %b, expected %b", line, q, expected);
            end
        end
        $fclose(file);
        $display("replayed %0d vectors, %0d checks", vectors, checks);
        $finish;
    end

endmodule
