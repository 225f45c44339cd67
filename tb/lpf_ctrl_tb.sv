// Self-checking testbench of the test-bus select decoder, for the RTL and for its gate netlist.
`timescale 1ns / 10ps

module lpf_ctrl_tb;

    localparam time SETTLE = 5ns;

    logic [1:0] tsel;
    wire        sel_in, sel_in_b, sel_bq1, sel_bq1_b, sel_out, sel_out_b, fol_en, fol_en_b;

    lpf_ctrl dut (
        .tsel     (tsel),
        .sel_in   (sel_in),
        .sel_in_b (sel_in_b),
        .sel_bq1  (sel_bq1),
        .sel_bq1_b(sel_bq1_b),
        .sel_out  (sel_out),
        .sel_out_b(sel_out_b),
        .fol_en   (fol_en),
        .fol_en_b (fol_en_b)
    );

    // REFERENCE MODEL
    // One row for each tsel, as {fol_en, sel_out, sel_bq1, sel_in}.
    logic [3:0] expected [4];
    initial begin
        expected[0] = 4'b0000;  // bus off
        expected[1] = 4'b1001;  // filter input
        expected[2] = 4'b1010;  // BQ1 output
        expected[3] = 4'b1100;  // filter output
    end

    wire [3:0] enables    = {fol_en, sel_out, sel_bq1, sel_in};
    wire [3:0] complement = {fol_en_b, sel_out_b, sel_bq1_b, sel_in_b};

    int checks;
    int failures;
    int unknown_outputs;

    // CHECK
    // Unknown output bits are counted apart from the mismatches so that the reset test has its own figure.
    task automatic check(input string step);
        logic [3:0] want;
        int         unknown;
        bit         bad;

        want    = expected[tsel];
        unknown = 0;
        bad     = 0;
        for (int i = 0; i < 4; i++) begin
            if ($isunknown(enables[i])) unknown++;
            if ($isunknown(complement[i])) unknown++;
        end

        if (enables !== want) bad = 1;
        if (complement !== ~want) bad = 1;
        if (tsel == 2'd0 && enables[2:0] !== 3'b000) bad = 1;
        if (tsel != 2'd0 && $countones(enables[2:0]) != 1) bad = 1;

        checks++;
        unknown_outputs += unknown;
        if (bad || unknown != 0) begin
            failures++;
            $display("FAIL %s: tsel=%0d enables=%b complement=%b expected %b", step, tsel, enables,
                     complement, want);
        end
    endtask

    task automatic apply(input logic [1:0] value, input string step);
        tsel = value;
        #SETTLE;
        check(step);
    endtask

    initial begin
        checks          = 0;
        failures        = 0;
        unknown_outputs = 0;

        // RESET TEST
        // Before the tester drives the bus, tsel is unknown and the outputs may be too. Every known
        // value must then clear them.
        for (int value = 0; value < 4; value++) begin
            tsel = 2'bxx;
            #SETTLE;
            $display("tsel unknown: enables=%b complement=%b", enables, complement);
            apply(value[1:0], $sformatf("reset to %0d", value));
        end

        // TESTER SEQUENCE
        // The tester moves between taps only through 0 (a -> 0 -> b).
        for (int a = 0; a < 4; a++) begin
            for (int b = 0; b < 4; b++) begin
                apply(a[1:0], $sformatf("%0d->0->%0d at %0d", a, b, a));
                apply(2'd0, $sformatf("%0d->0->%0d at 0", a, b));
                apply(b[1:0], $sformatf("%0d->0->%0d at %0d", a, b, b));
            end
        end

        // SUMMARY
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("lpf_ctrl_tb end");
        $finish;
    end

endmodule
