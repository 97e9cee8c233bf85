`timescale 1ns / 1ps

module rigtank_sequencer_tb;

    logic       rst_n;
    logic       zc;
    logic       done;
    logic       timeout;
    logic       sw2_on;
    logic [3:0] n_reso;
    logic       charge;
    logic       arm_deep;
    logic       model_charge;
    logic       model_arm_deep;

    int checks;
    int failures;

    rigtank_sequencer dut (.*);

    rigtank_sequence model (
        .rst_n, .zc, .done, .timeout, .sw2_on, .n_reso,
        .charge  (model_charge),
        .arm_deep(model_arm_deep)
    );

    // against the model's sequence, half a nanosecond after every input change
    always @(rst_n, zc, done, timeout, sw2_on, n_reso) begin
        #0.5;
        checks += 2;
        if (charge !== model_charge) begin
            failures++;
            $display("FAIL at %0t: charge %b, model %b", $time, charge, model_charge);
        end
        if (arm_deep !== model_arm_deep) begin
            failures++;
            $display("FAIL at %0t: arm_deep %b, model %b", $time, arm_deep, model_arm_deep);
        end
    end

    task automatic expect_that(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s, charge %b, arm_deep %b", $time, what, charge, arm_deep);
        end
    endtask

    // one rising zc edge after an armed fall, gap in ns before it
    task automatic zc_edge(input int gap_ns);
        #(gap_ns / 2) zc = 1'b0;
        #(gap_ns - gap_ns / 2) zc = 1'b1;
        #1;
    endtask

    // switch 2 follows charge after the driver's break-before-make delay
    task automatic close_switch2;
        #15 sw2_on = 1'b1;
    endtask

    task automatic open_switch2;
        #10 sw2_on = 1'b0;
    endtask

    // count n_value edges with gaps, expect charge exactly at the last
    task automatic resonate(input int n_value, input int gap_ns);
        for (int edge_index = 1; edge_index <= n_value; edge_index++) begin
            expect_that(arm_deep === (edge_index == n_value), $sformatf("arm_deep before edge %0d of %0d", edge_index, n_value));
            zc_edge(gap_ns + 997 * (edge_index % 3));
            expect_that(charge === (edge_index == n_value), $sformatf("charge after edge %0d of %0d", edge_index, n_value));
        end
        expect_that(arm_deep === 1'b0, "arm_deep low in charging");
    endtask

    // a normal window ended by done while switch 2 is on
    task automatic window_done(input int charge_ns);
        close_switch2();
        #(charge_ns) done = 1'b1;
        #2 expect_that(charge === 1'b0, "charge falls on done");
        open_switch2();
        #5 done = 1'b0;
        #2 expect_that(charge === 1'b0, "charge stays low after the window");
    endtask

    task automatic window_timeout;
        close_switch2();
        #1600 timeout = 1'b1;
        #2 expect_that(charge === 1'b0, "charge falls on timeout");
        open_switch2();
        #20 timeout = 1'b0;
        #2 expect_that(charge === 1'b0, "charge stays low after timeout");
    endtask

    initial begin
        checks   = 0;
        failures = 0;
        rst_n    = 1'b0;
        zc       = 1'b0;
        done     = 1'b0;
        timeout  = 1'b0;
        sw2_on   = 1'b0;
        n_reso   = 4'd3;

        #100 expect_that(charge === 1'b0 && arm_deep === 1'b0, "reset leaves resonance");
        zc_edge(500);
        expect_that(charge === 1'b0, "edges ignored in reset");
        rst_n = 1'b1;
        #50;

        // every N, regular and irregular spacing
        for (int n_value = 1; n_value <= 12; n_value++) begin
            n_reso = n_value[3:0];
            #1;
            resonate(n_value, 20000);
            window_done(600);
        end

        // N changed in mid-count, as when auto is raised: the next edge with count >= N fires
        for (int reached = 3; reached <= 8; reached++) begin
            n_reso = 4'd9;
            #1;
            repeat (reached) zc_edge(20000);
            expect_that(charge === 1'b0, $sformatf("no fire at %0d of 9", reached));
            n_reso = 4'd5;
            #1 expect_that(arm_deep === (reached >= 4), $sformatf("arm_deep after N falls at count %0d", reached));
            if (reached < 4) repeat (4 - reached) zc_edge(20000);
            expect_that(charge === 1'b0, "no fire before the edge");
            zc_edge(20000);
            expect_that(charge === 1'b1, $sformatf("fire at the first edge with count >= 5, from count %0d", reached));
            window_done(600);
        end
        n_reso = 4'd5;
        #1;
        repeat (3) zc_edge(20000);
        n_reso = 4'd9;
        #1 expect_that(arm_deep === 1'b0, "arm_deep low after N rises at count 3");
        repeat (5) zc_edge(20000);
        expect_that(charge === 1'b0 && arm_deep === 1'b1, "N raised in mid-count: armed before the ninth edge");
        zc_edge(20000);
        expect_that(charge === 1'b1, "N raised in mid-count: fire at the ninth edge");
        window_done(600);

        // edges during charging are ignored, also chatter
        n_reso = 4'd3;
        resonate(3, 20000);
        close_switch2();
        repeat (6) begin
            zc_edge(40);
            expect_that(charge === 1'b1, "zc chatter ignored in charging");
        end
        #300 done = 1'b1;
        #2 expect_that(charge === 1'b0, "charge falls on done after chatter");
        open_switch2();
        #5 done = 1'b0;

        // a repeated edge counts once per rising edge, never in between
        resonate(3, 3);
        window_done(500);

        // done pulse before switch 2 closes is ignored
        resonate(3, 20000);
        #3 done = 1'b1;
        #3 done = 1'b0;
        #2 expect_that(charge === 1'b1, "done before switch 2 closes ignored");
        window_done(700);

        // done already high when charge rises is never taken as the end
        done = 1'b1;
        resonate(3, 20000);
        close_switch2();
        #200 expect_that(charge === 1'b1, "stale done ignored");
        #1400 timeout = 1'b1;
        #2 expect_that(charge === 1'b0, "stale done window ended by timeout");
        open_switch2();
        #20 timeout = 1'b0;
        done = 1'b0;

        // timeout ends the window when done never comes
        for (int repeat_index = 0; repeat_index < 4; repeat_index++) begin
            resonate(3, 20000);
            window_timeout();
        end

        // done and timeout together
        resonate(3, 20000);
        close_switch2();
        #800;
        done    = 1'b1;
        timeout = 1'b1;
        #2 expect_that(charge === 1'b0, "done and timeout together");
        open_switch2();
        #5;
        done    = 1'b0;
        timeout = 1'b0;

        // reset in the middle of resonance and of charging
        zc_edge(20000);
        zc_edge(20000);
        expect_that(arm_deep === 1'b1 && charge === 1'b0, "two of three edges counted");
        rst_n = 1'b0;
        #10 expect_that(charge === 1'b0 && arm_deep === 1'b0, "reset clears a partial count");
        rst_n = 1'b1;
        #10;
        resonate(3, 20000);
        close_switch2();
        #100 rst_n = 1'b0;
        #2 expect_that(charge === 1'b0, "reset ends charging");
        open_switch2();
        #10 rst_n = 1'b1;
        #10;
        resonate(3, 20000);
        window_done(600);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
