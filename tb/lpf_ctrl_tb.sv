// Self-checking testbench of the test-bus select and gain-step decoders, for the RTL and for its gate netlist.
`timescale 1ns / 10ps

module lpf_ctrl_tb;

    localparam time SETTLE = 5ns;

    logic [1:0] tsel;
    logic [1:0] gain;
    wire        sel_in, sel_in_b, sel_bq1, sel_bq1_b, sel_out, sel_out_b, fol_en, fol_en_b;
    wire  [3:0] gsel, gsel_b;

    lpf_ctrl dut (
        .tsel     (tsel),
        .gain     (gain),
        .sel_in   (sel_in),
        .sel_in_b (sel_in_b),
        .sel_bq1  (sel_bq1),
        .sel_bq1_b(sel_bq1_b),
        .sel_out  (sel_out),
        .sel_out_b(sel_out_b),
        .fol_en   (fol_en),
        .fol_en_b (fol_en_b),
        .gsel     (gsel),
        .gsel_b   (gsel_b)
    );

    // REFERENCE MODEL
    // One row for each tsel, as {fol_en, sel_out, sel_bq1, sel_in}. The taps never depend on gain.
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
        logic [3:0] branch;
        int         unknown;
        bit         bad;

        want    = expected[tsel];
        branch  = 4'b0001 << gain;
        unknown = 0;
        bad     = 0;
        for (int i = 0; i < 4; i++) begin
            if ($isunknown(enables[i])) unknown++;
            if ($isunknown(complement[i])) unknown++;
            if ($isunknown(gsel[i])) unknown++;
            if ($isunknown(gsel_b[i])) unknown++;
        end

        // taps
        if (enables !== want) bad = 1;
        if (complement !== ~want) bad = 1;
        if (tsel == 2'd0 && enables[2:0] !== 3'b000) bad = 1;
        if (tsel != 2'd0 && $countones(enables[2:0]) != 1) bad = 1;

        // gain branches
        if (gsel !== branch) bad = 1;
        if (gsel_b !== ~branch) bad = 1;
        if ($countones(gsel) != 1) bad = 1;

        checks++;
        unknown_outputs += unknown;
        if (bad || unknown != 0) begin
            failures++;
            $display("FAIL %s: tsel=%0d gain=%0d enables=%b complement=%b gsel=%b gsel_b=%b expected %b %b",
                     step, tsel, gain, enables, complement, gsel, gsel_b, want, branch);
        end
    endtask

    task automatic apply(input logic [1:0] tap, input logic [1:0] step_gain, input string step);
        tsel = tap;
        gain = step_gain;
        #SETTLE;
        check(step);
    endtask

    initial begin
        checks          = 0;
        failures        = 0;
        unknown_outputs = 0;

        // RESET TEST
        // Before the tester drives the pins, tsel and gain are unknown and the outputs may be too.
        // Every known pair must then clear them.
        for (int tap = 0; tap < 4; tap++) begin
            for (int level = 0; level < 4; level++) begin
                tsel = 2'bxx;
                gain = 2'bxx;
                #SETTLE;
                $display("inputs unknown: enables=%b complement=%b gsel=%b gsel_b=%b", enables, complement,
                         gsel, gsel_b);
                apply(tap[1:0], level[1:0], $sformatf("reset to tsel %0d gain %0d", tap, level));
            end
        end

        // TESTER SEQUENCE
        // The tester moves between taps only through 0 (a -> 0 -> b), here at every gain.
        for (int level = 0; level < 4; level++) begin
            for (int a = 0; a < 4; a++) begin
                for (int b = 0; b < 4; b++) begin
                    apply(a[1:0], level[1:0], $sformatf("%0d->0->%0d at %0d, gain %0d", a, b, a, level));
                    apply(2'd0, level[1:0], $sformatf("%0d->0->%0d at 0, gain %0d", a, b, level));
                    apply(b[1:0], level[1:0], $sformatf("%0d->0->%0d at %0d, gain %0d", a, b, b, level));
                end
            end
        end

        // GAIN STEPS
        // The gain can move straight between any two settings while a tap is held.
        for (int tap = 0; tap < 4; tap++) begin
            for (int a = 0; a < 4; a++) begin
                for (int b = 0; b < 4; b++) begin
                    apply(tap[1:0], a[1:0], $sformatf("gain %0d->%0d at tsel %0d, gain %0d", a, b, tap, a));
                    apply(tap[1:0], b[1:0], $sformatf("gain %0d->%0d at tsel %0d, gain %0d", a, b, tap, b));
                end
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
