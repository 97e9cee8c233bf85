`timescale 1ns / 1ps

module rigtank_tracker (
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

    localparam logic [3:0] DEFAULT_N       = 4'(TABLE_DEFAULT_N);
    localparam logic [2:0] DEFAULT_READING = 3'(TABLE_DEFAULT_READING);
    localparam logic [2:0] FIRST_LEVEL     = 3'b100;

    // always-on state, each register set by an event and cleared by reset
    logic [3:0] n_held;
    logic [2:0] reading_held;
    logic [2:0] trial;
    logic [3:0] n_taken;
    logic       restart_mark;
    logic       seen_mark;
    logic       answer;
    logic       answered;
    logic       timed_out;

    logic       running;
    logic       fresh;
    logic       timing_clear_n;
    logic [3:0] n_now;
    logic [2:0] reading_now;
    logic [2:0] trial_now;
    logic [2:0] lowest;
    logic [2:0] decided;
    logic       last_trial;
    logic [3:0] n_next;
    logic [2:0] reading_next;
    logic [2:0] trial_next;

    function automatic logic [3:0] clamped(input int value);
        return (value < 1) ? 4'd1 : (value > 15) ? 4'd15 : 4'(value);
    endfunction

    assign running = rst_n && auto;

    // N from the pins as auto rises. The marks differ from then until the next decision, and
    // while they do, N is the one taken and the search is at its first level.
    always_ff @(posedge auto or negedge rst_n)
        if (!rst_n) begin
            n_taken      <= DEFAULT_N;
            restart_mark <= 1'b0;
        end else begin
            n_taken      <= clamped(int'(n_pin));
            restart_mark <= !seen_mark;
        end

    assign fresh = restart_mark != seen_mark;

    // the answer at the counted edge. Only an answer taken since auto rose or reset ended is
    // used, so a window already under way then gives no bit.
    always_ff @(posedge charge or negedge running)
        if (!running) begin
            answer   <= 1'b0;
            answered <= 1'b0;
        end else begin
            answer   <= below;
            answered <= 1'b1;
        end

    // a time-out counts only while switch 2 is closed. The clear follows sw2_on low, after the
    // decision registers below have sampled timed_out on the same falling edge.
    assign timing_clear_n = running && sw2_on;

    always_ff @(posedge timeout or negedge timing_clear_n)
        if (!timing_clear_n) timed_out <= 1'b0;
        else                 timed_out <= 1'b1;

    // state in use
    assign n_now       = fresh ? n_taken : n_held;
    assign reading_now = fresh ? 3'(table_top(int'(n_taken))) : reading_held;
    assign trial_now   = fresh ? FIRST_LEVEL : trial;

    // one search step: the lowest set bit of the level is the bit under trial
    assign lowest     = trial_now & (~trial_now + 3'd1);
    assign decided    = (trial_now & ~lowest) | (answer ? lowest : 3'd0);
    assign last_trial = lowest[0];

    always_comb begin
        n_next       = n_now;
        reading_next = reading_now;
        trial_next   = trial_now;
        if (timed_out) begin
            n_next     = clamped(int'(n_now) - 1);
            trial_next = FIRST_LEVEL;
        end else if (answered) begin
            if (last_trial) begin
                reading_next = decided;
                trial_next   = FIRST_LEVEL;
                if (int'(decided) < table_band(int'(n_now)))
                    n_next = clamped(int'(n_now) + 1);
                else if (int'(decided) > table_top(int'(n_now)))
                    n_next = clamped(table_next(int'(n_now), int'(decided)));
            end else begin
                trial_next = decided | (lowest >> 1);
            end
        end
    end

    // decisions as switch 2 opens at the end of charging
    always_ff @(negedge sw2_on or negedge rst_n)
        if (!rst_n) begin
            n_held       <= DEFAULT_N;
            reading_held <= DEFAULT_READING;
            trial        <= FIRST_LEVEL;
            seen_mark    <= 1'b0;
        end else if (auto) begin
            n_held       <= n_next;
            reading_held <= reading_next;
            trial        <= trial_next;
            seen_mark    <= restart_mark;
        end

    // outputs
    assign n_reso     = auto ? n_now : n_pin;
    assign zcd_code   = auto ? 4'(table_zcd(int'(n_now), int'(reading_now))) : zcd_pin;
    assign osc_code   = auto ? 4'(table_osc(int'(n_now), int'(reading_now))) : osc_pin;
    assign delay_code = auto ? 3'(table_delay(int'(n_now), int'(reading_now))) : delay_pin;
    assign pk_code    = fresh ? FIRST_LEVEL : trial;
    assign enable     = auto && arm_deep;
    assign clear      = charge;

endmodule
