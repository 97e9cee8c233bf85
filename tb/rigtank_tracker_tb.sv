`timescale 1ns / 1ps

module rigtank_tracker_tb;

    `include "rigtank_table.svh"

    localparam int SEED         = 20261221;
    localparam int RANDOM_STEPS = 6000;
    localparam int MESSAGE_CAP  = 30;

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

    logic [3:0] n_reso, model_n_reso;
    logic [3:0] zcd_code, model_zcd_code;
    logic [3:0] osc_code, model_osc_code;
    logic [2:0] delay_code, model_delay_code;
    logic [2:0] pk_code, model_pk_code;
    logic       enable, model_enable;
    logic       clear, model_clear;

    int checks;
    int failures;
    int messages;
    int seed;
    bit completed;
    string phase;

    rigtank_tracker dut (.*);

    rigtank_track model (
        .auto, .rst_n, .charge, .sw2_on, .timeout, .arm_deep, .below,
        .n_pin, .zcd_pin, .osc_pin, .delay_pin,
        .n_reso    (model_n_reso),
        .zcd_code  (model_zcd_code),
        .osc_code  (model_osc_code),
        .delay_code(model_delay_code),
        .pk_code   (model_pk_code),
        .enable    (model_enable),
        .clear     (model_clear)
    );

    task automatic fail(input string what);
        failures++;
        messages++;
        if (messages <= MESSAGE_CAP) $display("FAIL at %0t: %s, %s", $time, phase, what);
    endtask

    task automatic compare(input string name, input logic [3:0] value, input logic [3:0] expected);
        checks++;
        if (value !== expected) fail($sformatf("%s %b, model %b", name, value, expected));
    endtask

    // every output against the model, after each input change
    task automatic settle;
        #5;
        compare("n_reso", n_reso, model_n_reso);
        compare("zcd_code", zcd_code, model_zcd_code);
        compare("osc_code", osc_code, model_osc_code);
        compare("delay_code", {1'b0, delay_code}, {1'b0, model_delay_code});
        compare("pk_code", {1'b0, pk_code}, {1'b0, model_pk_code});
        compare("enable", {3'b0, enable}, {3'b0, model_enable});
        compare("clear", {3'b0, clear}, {3'b0, model_clear});
    endtask

    // directed expectations from the table itself
    task automatic expect_state(input int n_value, input int reading, input int level, input string what);
        checks++;
        if (n_reso !== 4'(n_value) || pk_code !== 3'(level)
                || zcd_code !== 4'(table_zcd(n_value, reading)) || osc_code !== 4'(table_osc(n_value, reading))
                || delay_code !== 3'(table_delay(n_value, reading)))
            fail($sformatf("%s: n_reso %0d pk_code %0d zcd_code %0d, expected N %0d reading %0d level %0d",
                           what, n_reso, pk_code, zcd_code, n_value, reading, level));
    endtask

    function automatic int clamped(input int value);
        return (value < 1) ? 1 : (value > 15) ? 15 : value;
    endfunction

    function automatic int level(input int asked, input int answers);
        return (2 * answers + 1) << (2 - asked);
    endfunction

    // one event: the trough's answer, switch 1 opening at the counted edge, charging, return
    task automatic window(input logic answer, input bit time_out);
        arm_deep = 1'b1;
        settle();
        below = answer;
        settle();
        charge   = 1'b1;
        arm_deep = 1'b0;
        settle();
        below = 1'b0;
        settle();
        sw2_on = 1'b1;
        settle();
        if (time_out) begin
            timeout = 1'b1;
            settle();
        end
        charge = 1'b0;
        settle();
        sw2_on = 1'b0;
        settle();
        if (time_out) begin
            timeout = 1'b0;
            settle();
        end
    endtask

    task automatic search(input int reading);
        for (int bit_index = 2; bit_index >= 0; bit_index--) window(reading[bit_index], 1'b0);
    endtask

    task automatic idle;
        charge   = 1'b0;
        sw2_on   = 1'b0;
        timeout  = 1'b0;
        arm_deep = 1'b0;
        below    = 1'b0;
    endtask

    task automatic reset_pulse;
        rst_n = 1'b0;
        settle();
        rst_n = 1'b1;
        settle();
    endtask

    task automatic take_pins(input int n_value);
        auto = 1'b0;
        settle();
        n_pin = 4'(n_value);
        settle();
        auto = 1'b1;
        settle();
    endtask

    // random inputs, events mostly in their order on the chip, disturbed anywhere
    task automatic random_step;
        int choice;
        choice = $unsigned($random(seed)) % 100;
        if (choice < 14)      charge = !charge;
        else if (choice < 28) sw2_on = !sw2_on;
        else if (choice < 34) timeout = !timeout;
        else if (choice < 44) arm_deep = !arm_deep;
        else if (choice < 56) below = !below;
        else if (choice < 60) auto = !auto;
        else if (choice < 62) rst_n = !rst_n;
        else if (choice < 65) n_pin = 4'($random(seed));
        else if (choice < 67) zcd_pin = 4'($random(seed));
        else if (choice < 69) osc_pin = 4'($random(seed));
        else if (choice < 71) delay_pin = 3'($random(seed));
        else begin
            if (rst_n !== 1'b1) rst_n = 1'b1;
            if (choice < 74 && auto !== 1'b1) auto = 1'b1;
            idle();
            settle();
            window($random(seed) & 1, ($unsigned($random(seed)) % 8) == 0);
            return;
        end
        settle();
    endtask

    initial begin
        int largest_fall, fall_n, fall_reading;
        int rise_n;

        checks    = 0;
        failures  = 0;
        messages  = 0;
        seed      = SEED;
        phase     = "power-up";
        auto      = 1'b1;
        rst_n     = 1'b0;
        n_pin     = 4'd9;
        zcd_pin   = 4'd3;
        osc_pin   = 4'd10;
        delay_pin = 3'd1;
        idle();
        #10 settle();
        expect_state(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, "reset");
        rst_n = 1'b1;
        settle();

        // a search from reset, every reading
        for (int reading = 0; reading < 8; reading++) begin
            int n_value, expected;
            phase = $sformatf("search from reset, reading %0d", reading);
            reset_pulse();
            n_value = TABLE_DEFAULT_N;
            for (int asked = 0; asked < 3; asked++) begin
                expect_state(n_value, TABLE_DEFAULT_READING, level(asked, reading >> (3 - asked)), "level before the event");
                window(reading[2 - asked], 1'b0);
            end
            expected = n_value;
            if (reading < table_band(n_value)) expected = clamped(n_value + 1);
            else if (reading > table_top(n_value)) expected = clamped(table_next(n_value, reading));
            expect_state(expected, reading, 4, "after the search");
        end

        // the largest fall the table asks for, and a rise by one, from every N
        phase        = "fall by several steps";
        largest_fall = 0;
        fall_n       = 0;
        fall_reading = 0;
        for (int n_value = 1; n_value <= 15; n_value++)
            for (int reading = table_top(n_value) + 1; reading < 8; reading++)
                if (n_value - clamped(table_next(n_value, reading)) > largest_fall) begin
                    largest_fall = n_value - clamped(table_next(n_value, reading));
                    fall_n       = n_value;
                    fall_reading = reading;
                end
        $display("largest fall in the table: %0d steps, from N %0d at reading %0d", largest_fall, fall_n, fall_reading);
        if (largest_fall < 2) fail("the table asks for no fall by several steps");
        if (largest_fall > 0) begin
            phase = $sformatf("fall from N %0d at reading %0d", fall_n, fall_reading);
            take_pins(fall_n);
            expect_state(fall_n, table_top(fall_n), 4, "taken from the pins");
            search(fall_reading);
            expect_state(clamped(table_next(fall_n, fall_reading)), fall_reading, 4, "after the fall");
        end

        for (int n_value = 1; n_value <= 15; n_value++) begin
            phase = $sformatf("band edges at N %0d", n_value);
            take_pins(n_value);
            if (table_band(n_value) > 0) begin
                search(table_band(n_value) - 1);
                expect_state(clamped(n_value + 1), table_band(n_value) - 1, 4, "rise by one");
                take_pins(n_value);
            end
            search(table_band(n_value));
            expect_state(n_value, table_band(n_value), 4, "hold at the band's bottom");
            search(table_top(n_value));
            expect_state(n_value, table_top(n_value), 4, "hold at the band's top");
            if (table_top(n_value) < 7) begin
                search(table_top(n_value) + 1);
                expect_state(clamped(table_next(n_value, table_top(n_value) + 1)), table_top(n_value) + 1, 4, "fall above the band");
            end
        end

        // time-outs: N falls by one at once and the search restarts, never below 1
        for (int n_value = 1; n_value <= 15; n_value++) begin
            phase = $sformatf("time-out at N %0d", n_value);
            take_pins(n_value);
            window(1'b1, 1'b0);
            expect_state(n_value, table_top(n_value), 6, "first answer");
            window(1'b1, 1'b1);
            expect_state(clamped(n_value - 1), table_top(n_value), 4, "after the time-out");
            // a time-out with switch 2 open is not one
            timeout = 1'b1;
            settle();
            timeout = 1'b0;
            settle();
            window(1'b0, 1'b0);
            expect_state(clamped(n_value - 1), table_top(n_value), 2, "time-out with switch 2 open");
        end

        // pins out of range, and N held at 15
        phase = "N pins at 0 and 15";
        take_pins(0);
        expect_state(1, table_top(1), 4, "pins at 0");
        take_pins(15);
        expect_state(15, table_top(15), 4, "pins at 15");
        for (int reading = 0; reading < 8; reading++) begin
            take_pins(15);
            search(reading);
        end

        // auto raised in mid-search, between events and inside a window
        phase = "auto raised in mid-search";
        take_pins(7);
        window(1'b1, 1'b0);
        window(1'b0, 1'b0);
        expect_state(7, table_top(7), 5, "two answers");
        auto = 1'b0;
        settle();
        window(1'b1, 1'b0);
        checks++;
        if (n_reso !== 4'd7 || zcd_code !== zcd_pin || pk_code !== 3'd5) fail("auto low: pins in use, search held");
        n_pin = 4'd11;
        settle();
        auto = 1'b1;
        settle();
        expect_state(11, table_top(11), 4, "auto raised: pins taken, search restarted");
        n_pin = 4'd2;
        settle();
        expect_state(11, table_top(11), 4, "pins ignored after auto rose");
        window(1'b1, 1'b0);
        expect_state(11, table_top(11), 6, "first answer after auto rose");

        phase = "auto raised inside a window";
        take_pins(6);
        window(1'b0, 1'b0);
        auto = 1'b0;
        settle();
        arm_deep = 1'b1;
        below    = 1'b1;
        settle();
        charge   = 1'b1;
        arm_deep = 1'b0;
        settle();
        sw2_on = 1'b1;
        settle();
        n_pin = 4'd8;
        settle();
        auto = 1'b1;
        settle();
        charge = 1'b0;
        settle();
        sw2_on = 1'b0;
        settle();
        expect_state(8, table_top(8), 4, "window begun before auto rose gives no bit");
        window(1'b1, 1'b0);
        expect_state(8, table_top(8), 6, "next window answers");

        phase = "reset inside a window";
        arm_deep = 1'b1;
        below    = 1'b1;
        settle();
        charge   = 1'b1;
        arm_deep = 1'b0;
        settle();
        sw2_on = 1'b1;
        settle();
        reset_pulse();
        charge = 1'b0;
        settle();
        sw2_on = 1'b0;
        settle();
        expect_state(TABLE_DEFAULT_N, TABLE_DEFAULT_READING, 4, "window begun before reset gives no bit");

        // auto low: the pins pass through and the search holds
        phase = "pins";
        auto = 1'b0;
        for (int value = 0; value < 16; value++) begin
            n_pin     = 4'(value);
            zcd_pin   = 4'(15 - value);
            osc_pin   = 4'(value * 7);
            delay_pin = 3'(value);
            settle();
            window(value[0], value[1] & value[2]);
        end

        phase = "random";
        auto  = 1'b1;
        rst_n = 1'b1;
        for (int step = 0; step < RANDOM_STEPS; step++) random_step();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        completed = 1'b1;
        $finish;
    end

    final if (!completed) $fatal(1, "tracker bench stopped before its end");

endmodule
