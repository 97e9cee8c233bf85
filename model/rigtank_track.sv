`timescale 1ns / 1ps

module rigtank_track (
    input  logic       auto,
    input  logic       rst_n,
    input  logic       charge,
    input  logic       sw2_on,
    input  logic       timeout,
    input  logic       arm_deep,
    input  logic       below,
    input  logic [3:0] n_pin,
    input  logic [3:0] zcd_pin,
    input  logic [3:0] osc_pin,
    input  logic [2:0] delay_pin,
    output logic [3:0] n_reso,
    output logic [3:0] zcd_code,
    output logic [3:0] osc_code,
    output logic [2:0] delay_code,
    output logic [2:0] pk_code,
    output logic       enable,
    output logic       clear
);

    `include "rigtank_table.svh"

    int   n = TABLE_DEFAULT_N;
    int   reading = TABLE_DEFAULT_READING;
    int   asked = 0;
    int   answers = 0;
    int   completed = -1;
    bit   answer = 1'b0;
    bit   answered = 1'b0;
    bit   timed_out = 1'b0;
    logic running;

    // level of each comparison: 4, then 2 or 6, then the odd level between
    function automatic int level(input int asked, input int answers);
        return (2 * answers + 1) << (2 - asked);
    endfunction

    function automatic int clamped(input int value);
        return (value < 1) ? 1 : (value > 15) ? 15 : value;
    endfunction

    task automatic restart();
        asked = 0;
        answers = 0;
    endtask

    task automatic change_to(input int next);
        n = clamped(next);
        restart();
    endtask

    assign running = rst_n === 1'b1 && auto === 1'b1;

    always @(rst_n)
        if (rst_n !== 1'b1) begin
            n = TABLE_DEFAULT_N;
            reading = TABLE_DEFAULT_READING;
            restart();
            completed = -1;
            answered = 1'b0;
            timed_out = 1'b0;
        end

    // auto rising takes over the N in use from the pins, with the highest reading of its band
    always @(posedge auto)
        if (rst_n === 1'b1) begin
            n = clamped(n_pin);
            reading = table_top(n);
            restart();
            completed = -1;
            answered = 1'b0;
            timed_out = 1'b0;
        end

    // the answer for this trough, taken as its counted edge fires. A window already under way as
    // auto rose or reset ended gives no bit.
    always @(posedge charge)
        if (running) begin
            answer = below;
            answered = 1'b1;
        end

    always @(posedge timeout)
        if (running && sw2_on === 1'b1) timed_out = 1'b1;

    // N, the reading and the codes move only as switch 1 closes after charging
    always @(negedge sw2_on)
        if (running) begin
            completed = -1;
            if (timed_out) begin
                change_to(n - 1);
            end else if (answered) begin
                answers = 2 * answers + answer;
                asked = asked + 1;
                if (asked == 3) begin
                    reading = answers;
                    completed = answers;
                    if (reading < table_band(n)) change_to(n + 1);
                    else if (reading > table_top(n)) change_to(table_next(n, reading));
                    else restart();
                end
            end
            timed_out = 1'b0;
        end

    assign n_reso     = (auto === 1'b1) ? n[3:0] : n_pin;
    assign zcd_code   = (auto === 1'b1) ? table_zcd(n, reading) : zcd_pin;
    assign osc_code   = (auto === 1'b1) ? table_osc(n, reading) : osc_pin;
    assign delay_code = (auto === 1'b1) ? table_delay(n, reading) : delay_pin;
    assign pk_code    = level(asked, answers);

    // the detector watches the trough before the N-th edge and is cleared through charging
    assign enable = auto === 1'b1 && arm_deep === 1'b1;
    assign clear  = charge === 1'b1;

endmodule
