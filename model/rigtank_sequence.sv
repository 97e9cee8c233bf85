`timescale 1ns / 1ps

module rigtank_sequence (
    input  logic       rst_n,
    input  logic       zc,
    input  logic       done,
    input  logic       timeout,
    input  logic       sw2_on,
    input  logic [3:0] n_reso,
    output logic       charge,
    output logic       arm_deep
);

    typedef enum {resonance, charging} mode_type;

    mode_type mode = resonance;
    int       edges = 0;
    bit       window_over = 1'b0;
    logic     held;

    // a done taken with switch 2 closed ends the window, and counting starts
    // again only once switch 2 has opened
    always @(posedge done)
        if (rst_n === 1'b1 && sw2_on === 1'b1) window_over = 1'b1;

    always @(negedge sw2_on or negedge rst_n)
        window_over = 1'b0;

    assign held = rst_n !== 1'b1 || timeout === 1'b1 || window_over;

    always @(held)
        if (held) begin
            mode  = resonance;
            edges = 0;
        end

    // resonance, rising zc edges up to N
    always @(posedge zc)
        if (!held && mode == resonance) begin
            edges = edges + 1;
            if (edges >= n_reso) mode = charging;
        end

    assign charge   = mode == charging;
    assign arm_deep = mode == resonance && edges + 1 >= n_reso;

endmodule
