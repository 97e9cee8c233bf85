`timescale 1ns / 1ps

module rigtank_control (
    input  logic       rst_n,
    input  logic       zc,
    input  logic       done,
    input  logic       timeout,
    input  logic       sw2_on,
    input  logic       auto,
    input  logic       below,
    input  logic [3:0] n_pin,
    input  logic [3:0] zcd_pin,
    input  logic [3:0] osc_pin,
    input  logic [2:0] delay_pin,
    output logic       charge,
    output logic       arm_deep,
    output logic [3:0] zcd_code,
    output logic [3:0] osc_code,
    output logic [2:0] delay_code,
    output logic [2:0] pk_code,
    output logic       enable,
    output logic       clear
);

    logic [3:0] n_reso;

    rigtank_sequencer sequencer (
        .rst_n,
        .zc,
        .done,
        .timeout,
        .sw2_on,
        .n_reso,
        .charge,
        .arm_deep
    );

    // n_reso is the pins' N while auto is low
    rigtank_tracker tracker (
        .auto,
        .rst_n,
        .charge,
        .sw2_on,
        .timeout,
        .arm_deep,
        .below,
        .n_pin,
        .zcd_pin,
        .osc_pin,
        .delay_pin,
        .n_reso,
        .zcd_code,
        .osc_code,
        .delay_code,
        .pk_code,
        .enable,
        .clear
    );

endmodule
