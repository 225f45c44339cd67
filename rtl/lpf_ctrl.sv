// Test-bus select and gain-step decoders driving the tap gates, the follower switch and the branch gates.
module lpf_ctrl (
    input  logic [1:0] tsel,    // 0 off, 1 input, 2 BQ1, 3 output
    input  logic [1:0] gain,    // 0, -4, -8 or -12 dB
    output logic       sel_in,
    output logic       sel_in_b,
    output logic       sel_bq1,
    output logic       sel_bq1_b,
    output logic       sel_out,
    output logic       sel_out_b,
    output logic       fol_en,
    output logic       fol_en_b,
    output logic [3:0] gsel,    // one-hot, branch k on for gain == k
    output logic [3:0] gsel_b
);

    // TAP DECODE
    always_comb begin
        sel_in  = 1'b0;
        sel_bq1 = 1'b0;
        sel_out = 1'b0;
        unique case (tsel)
            2'd1:    sel_in  = 1'b1;
            2'd2:    sel_bq1 = 1'b1;
            2'd3:    sel_out = 1'b1;
            default: ;
        endcase
    end

    assign fol_en = tsel != 2'd0;

    // GAIN DECODE
    always_comb begin
        gsel = 4'b0000;
        gsel[gain] = 1'b1;
    end

    // COMPLEMENTS
    assign sel_in_b  = ~sel_in;
    assign sel_bq1_b = ~sel_bq1;
    assign sel_out_b = ~sel_out;
    assign fol_en_b  = ~fol_en;
    assign gsel_b    = ~gsel;

endmodule
