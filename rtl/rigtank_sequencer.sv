`timescale 1ns / 1ps

module rigtank_sequencer (
    input  logic       rst_n,
    input  logic       zc,
    input  logic       done,
    input  logic       timeout,
    input  logic       sw2_on,
    input  logic [3:0] n_reso,
    output logic       charge,
    output logic       arm_deep
);

    logic [3:0] count;
    logic       fire;
    logic       finish;
    logic       ending;
    logic       finish_clear;
    logic [4:0] next_count;

    // every register here is set by an event (zc, done) and cleared
    // asynchronously; there is no clock in resonance
    assign ending     = !rst_n || timeout || finish;
    assign next_count = {1'b0, count} + 5'd1;

    // resonance count, rising zc edges only
    always_ff @(posedge zc or posedge ending) begin
        if (ending) begin
            count <= 4'd0;
            fire  <= 1'b0;
        end else if (!fire) begin
            if (next_count >= {1'b0, n_reso}) fire <= 1'b1;
            if (next_count[4] == 1'b0) count <= next_count[3:0];
        end
    end

    // end of charging, only a done that rises while switch 2 is on
    assign finish_clear = !rst_n || !sw2_on;

    always_ff @(posedge done or posedge finish_clear) begin
        if (finish_clear) finish <= 1'b0;
        else              finish <= 1'b1;
    end

    assign charge   = fire;
    assign arm_deep = !fire && ({1'b0, count} + 5'd1 >= {1'b0, n_reso});

endmodule
