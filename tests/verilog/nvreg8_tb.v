// ------------------------------------------------------------------------------
// nvreg8_tb.v : replays port vectors on the nvreg8 model
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module nvreg8_tb;

    localparam integer BITS      = 8;
    localparam integer FIELDS    = 13;
    localparam integer EXACT     = 1;
    localparam integer X_ALLOWED = 2;

    reg  [BITS-1:0] d;
    reg             set;
    reg             re;
    reg             we;
    reg             erase;
    reg             sl;
    reg             vdd;
    reg             vss;
    real            cg;
    real            ns;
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
    integer          k;
    reg              differs;

    // One vector a line: sequence line, D, SET, RE, WE, ERASE, SL, VDD, VSS,
    // CG in V, time the vector lasts in ns, check flag, expected Q (0, 1 or x
    // for each bit). Q is compared at the end of the vector: with flag 1 it
    // must equal the expected word in four states, with flag 2 a bit of Q may
    // also be x where the expected bit is 0 or 1.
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
            found = $fscanf(file, "%d %b %b %b %b %b %b %b %b %f %f %d %b\n",
                            line, d, set, re, we, erase, sl, vdd, vss, cg, ns, check, expected);
            if (found != FIELDS)
                $fatal(1, "vector %0d: %0d of %0d fields", vectors + 1, found, FIELDS);
            if (!(ns > 0.0))
                $fatal(1, "vector %0d: %f ns", vectors + 1, ns);
            if (check != 0 && check != EXACT && check != X_ALLOWED)
                $fatal(1, "vector %0d: check flag %0d", vectors + 1, check);
            vectors = vectors + 1;
            #(ns);
            if (check != 0) begin
                checks = checks + 1;
                differs = 1'b0;
                for (k = 0; k < BITS; k = k + 1)
                    if (q[k] !== expected[k] && !(check == X_ALLOWED && q[k] === 1'bx && expected[k] !== 1'bx))
                        differs = 1'b1;
                if (differs)
                    $fatal(1, "sequence line %0d: Q %b, expected %b%0s", line, q, expected,
                           check == X_ALLOWED ? " or x" : "");
            end
        end
        $fclose(file);
        $display("replayed %0d vectors, %0d checks", vectors, checks);
        $finish;
    end

endmodule
