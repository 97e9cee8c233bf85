`timescale 1ns / 1ps

module rigtank_tracker_reset_tb;

    `include "rigtank_table.svh"

    localparam int N_VALUES    = 15;
    localparam int PREFIXES    = 9;
    localparam int PARTIALS    = 3;
    localparam int SIDES       = 8;
    localparam int SCENARIOS   = N_VALUES * PREFIXES * PARTIALS * SIDES;
    localparam int MESSAGE_CAP = 20;

    // inputs held while reset is asserted
    localparam int SIDE_IDLE        = 0;
    localparam int SIDE_ANSWERED    = 1;
    localparam int SIDE_CHARGING    = 2;
    localparam int SIDE_TIMED_OUT   = 3;
    localparam int SIDE_AUTO_LOW    = 4;
    localparam int SIDE_AUTO_AGAIN  = 5;
    localparam int SIDE_AUTO_WINDOW = 6;
    localparam int SIDE_EVERY_INPUT = 7;

    logic       auto;
    logic       rst_n;
    logic       charge;
    logic       sw2_on;
    logic       timeout;
    logic       arm_deep;
    logic       below;
    logic [3:0] n_pin;
    logic [3:0] zcd_pin;
    logic [3:0] osc_pin;
    logic [2:0] delay_pin;
    logic [3:0] n_reso;
    logic [3:0] zcd_code;
    logic [3:0] osc_code;
    logic [2:0] delay_code;
    logic [2:0] pk_code;
    logic       enable;
    logic       clear;

    int unknown_outputs;
    int output_checks;
    int messages;
    int states_reached;
    bit completed;
    bit reached [0:(1 << 19) - 1];

    rigtank_tracker dut (.*);

    function automatic int clamped(input int value);
        return (value < 1) ? 1 : (value > 15) ? 15 : value;
    endfunction

    task automatic report(input string where, input string name, input logic [3:0] value, input logic [3:0] expected);
        unknown_outputs++;
        messages++;
        if (messages <= MESSAGE_CAP)
            $display("FAIL at %0t: %s, %s %b, expected %b", $time, where, name, value, expected);
    endtask

    task automatic check(input string where, input string name, input logic [3:0] value, input logic [3:0] expected);
        output_checks++;
        if (value !== expected) report(where, name, value, expected);
    endtask

    // every output for a tracker at N, reading and level, or on the pins with auto low
    task automatic check_outputs(input int n_value, input int reading, input int level, input string where);
        logic [3:0] n_expected, zcd_expected, osc_expected;
        logic [2:0] delay_expected;
        if (auto === 1'b1) begin
            n_expected     = 4'(n_value);
            zcd_expected   = 4'(table_zcd(n_value, reading));
            osc_expected   = 4'(table_osc(n_value, reading));
            delay_expected = 3'(table_delay(n_value, reading));
        end else begin
            n_expected     = n_pin;
            zcd_expected   = zcd_pin;
            osc_expected   = osc_pin;
            delay_expected = delay_pin;
        end
        check(where, "n_reso", n_reso, n_expected);
        check(where, "zcd_code", zcd_code, zcd_expected);
        check(where, "osc_code", osc_code, osc_expected);
        check(where, "delay_code", {1'b0, delay_code}, {1'b0, delay_expected});
        check(where, "pk_code", {1'b0, pk_code}, 4'(level));
        check(where, "enable", {3'b0, enable}, {3'b0, auto & arm_deep});
        check(where, "clear", {3'b0, clear}, {3'b0, charge});
    endtask

    task automatic idle_inputs;
        charge   = 1'b0;
        sw2_on   = 1'b0;
        timeout  = 1'b0;
        arm_deep = 1'b0;
        below    = 1'b0;
    endtask

    task automatic window(input logic answer);
        #10 arm_deep = 1'b1;
        #10 below = answer;
        #10 charge = 1'b1;
        arm_deep = 1'b0;
        #5 below = 1'b0;
        #15 sw2_on = 1'b1;
        #600 charge = 1'b0;
        #10 sw2_on = 1'b0;
        #10;
    endtask

    task automatic take_pins(input int n_value);
        #10 auto = 1'b0;
        #10 n_pin = 4'(n_value);
        #10 auto = 1'b1;
        #10;
    endtask

    // a whole search after reset, with the outputs checked before and after each event
    task automatic check_fresh_search(input int reading, input string where);
        int expected;
        for (int asked = 0; asked < 3; asked++) begin
            check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, (2 * (reading >> (3 - asked)) + 1) << (2 - asked),
                          $sformatf("%s, before event %0d", where, asked + 1));
            window(reading[2 - asked]);
        end
        expected = TABLE_DEFAULT_N;
        if (reading < table_band(expected)) expected = clamped(expected + 1);
        else if (reading > table_top(expected)) expected = clamped(table_next(expected, reading));
        check_outputs(expected, reading, 4, {where, ", after the search"});
    endtask

    task automatic run_scenario(input int n_value, input int prefix, input int partial, input int side);
        string where;
        int reading;

        where   = $sformatf("N %0d, prefix %0d, %0d answers, side %0d", n_value, prefix, partial, side);
        reading = (n_value + prefix + partial + side) % 8;

        // clean start, then N from the pins, an optional whole search and a partial one
        rst_n = 1'b0;
        auto  = 1'b1;
        idle_inputs();
        #10 rst_n = 1'b1;
        take_pins(n_value);
        if (prefix > 0)
            for (int bit_index = 2; bit_index >= 0; bit_index--) window(prefix[bit_index] ^ (bit_index == 2));
        for (int asked = 0; asked < partial; asked++) window((side + asked) % 2);

        case (side)
            SIDE_ANSWERED: begin
                #10 below = 1'b1;
                #10 charge = 1'b1;
            end
            SIDE_CHARGING: begin
                #10 charge = 1'b1;
                #15 sw2_on = 1'b1;
            end
            SIDE_TIMED_OUT: begin
                #10 charge = 1'b1;
                #15 sw2_on = 1'b1;
                #600 timeout = 1'b1;
            end
            SIDE_AUTO_LOW: #10 auto = 1'b0;
            SIDE_AUTO_AGAIN: begin
                #10 auto = 1'b0;
                #10 n_pin = 4'(16 - n_value);
                #10 auto = 1'b1;
            end
            SIDE_AUTO_WINDOW: begin
                #10 auto = 1'b0;
                #10 charge = 1'b1;
                #15 sw2_on = 1'b1;
                #10 auto = 1'b1;
            end
            SIDE_EVERY_INPUT: begin
                #10 below = 1'b1;
                #10 charge = 1'b1;
                #15 sw2_on = 1'b1;
                #20 timeout = 1'b1;
                #20 arm_deep = 1'b1;
            end
            SIDE_IDLE: ;
        endcase
        #10;

        reached[{dut.n_held, dut.reading_held, dut.trial, dut.n_taken, dut.restart_mark, dut.seen_mark,
                 dut.answer, dut.answered, dut.timed_out}] = 1'b1;

        // reset with the inputs held, then idle, then auto high and release
        rst_n = 1'b0;
        #5 check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, {where, ", reset asserted"});
        idle_inputs();
        #5 check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, {where, ", inputs idle in reset"});
        auto = 1'b1;
        #5 check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, {where, ", auto high in reset"});
        rst_n = 1'b1;
        #5 check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, {where, ", reset released"});

        check_fresh_search(reading, {where, ", after reset"});
    endtask

    initial begin
        unknown_outputs = 0;
        output_checks   = 0;
        messages        = 0;

        // power-up with reset asserted, checked 1 ps in, before any input moves again
        rst_n     = 1'b0;
        auto      = 1'b1;
        n_pin     = 4'd9;
        zcd_pin   = 4'd3;
        osc_pin   = 4'd10;
        delay_pin = 3'd1;
        idle_inputs();
        #0.001 check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, "end of time zero");
        #20 check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, "power-up reset");
        rst_n = 1'b1;
        #5 check_outputs(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, "power-up reset released");
        check_fresh_search(5, "after power-up");

        for (int scenario = 0; scenario < SCENARIOS; scenario++)
            run_scenario(1 + scenario % N_VALUES, (scenario / N_VALUES) % PREFIXES,
                         (scenario / (N_VALUES * PREFIXES)) % PARTIALS, scenario / (N_VALUES * PREFIXES * PARTIALS));

        states_reached = 0;
        foreach (reached[state]) states_reached += reached[state];

        $display("output_checks = %0d", output_checks);
        $display("states_reached = %0d", states_reached);
        $display("unknown_outputs = %0d", unknown_outputs);
        completed = 1'b1;
        $finish;
    end

    final if (!completed) $fatal(1, "reset bench stopped before its end");

endmodule
