`timescale 1ns / 1ps

module rigtank_sequencer_cosim (
    input  logic [8:0] in,
    output logic [1:0] out
);

    rigtank_sequencer sequencer (
        .rst_n   (in[0]),
        .zc      (in[1]),
        .done    (in[2]),
        .timeout (in[3]),
        .sw2_on  (in[4]),
        .n_reso  (in[8:5]),
        .charge  (out[0]),
        .arm_deep(out[1])
    );

endmodule
