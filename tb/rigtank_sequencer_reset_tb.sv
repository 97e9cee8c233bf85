`timescale 1ns / 1ps

module rigtank_sequencer_reset_tb;

    localparam int N_VALUES    = 15;
    localparam int COUNT_SPAN  = 16;
    localparam int SIDES       = 7;
    localparam int SCENARIOS   = N_VALUES * COUNT_SPAN * 2 * SIDES;
    localparam int MESSAGE_CAP = 20;

    // inputs held while reset is asserted
    localparam int SIDE_IDLE        = 0;
    localparam int SIDE_ZC_HIGH     = 1;
    localparam int SIDE_SWITCH2     = 2;
    localparam int SIDE_FINISH      = 3;
    localparam int SIDE_STALE_DONE  = 4;
    localparam int SIDE_TIMEOUT     = 5;
    localparam int SIDE_EVERY_INPUT = 6;

    logic       rst_n;
    logic       zc;
    logic       done;
    logic       timeout;
    logic       sw2_on;
    logic [3:0] n_reso;
    logic       charge;
    logic       arm_deep;

    int  unknown_outputs;
    int  output_checks;
    int  messages;
    bit  completed;
    bit  reached [0:(1 << 14) - 1];
    int  states_reached;

    rigtank_sequencer dut (.*);

    task automatic check_outputs(input logic charge_expected, input string where);
        logic arm_expected;
        arm_expected = n_reso <= 4'd1;
        output_checks += 2;
        if (charge !== charge_expected) begin
            unknown_outputs++;
            report(where, "charge", charge, charge_expected);
        end
        if (arm_deep !== arm_expected) begin
            unknown_outputs++;
            report(where, "arm_deep", arm_deep, arm_expected);
        end
    endtask

    task automatic report(input string where, input string name, input logic value, input logic expected);
        messages++;
        if (messages <= MESSAGE_CAP)
            $display("FAIL at %0t: %s, %s %b, expected %b", $time, where, name, value, expected);
    endtask

    // outputs while the next edges are counted, as after a clean reset
    task automatic check_fresh_count(input string where);
        for (int edge_index = 1; edge_index <= n_reso; edge_index++) begin
            output_checks++;
            if (arm_deep !== (edge_index == n_reso)) begin
                unknown_outputs++;
                report($sformatf("%s, before edge %0d", where, edge_index), "arm_deep", arm_deep, edge_index == n_reso);
            end
            #40 zc = 1'b1;
            #2;
            output_checks++;
            if (charge !== (edge_index == n_reso)) begin
                unknown_outputs++;
                report($sformatf("%s, after edge %0d", where, edge_index), "charge", charge, edge_index == n_reso);
            end
            #40 zc = 1'b0;
        end

        // end the window
        sw2_on = 1'b1;
        #20 done = 1'b1;
        #5 sw2_on = 1'b0;
        #5 done = 1'b0;
        #5;
    endtask

    task automatic idle_inputs;
        zc      = 1'b0;
        done    = 1'b0;
        timeout = 1'b0;
        sw2_on  = 1'b0;
    endtask

    task automatic run_scenario(input int n_value, input int count_value, input bit fired, input int side);
        string where;

        where = $sformatf("n_reso %0d, %0d edges, fire %0d, side %0d", n_value, count_value, fired, side);

        // clean start, with zc already high for a count of zero if asked
        rst_n = 1'b0;
        idle_inputs();
        n_reso = fired ? count_value[3:0] : 4'd15;
        #10;
        if (side == SIDE_ZC_HIGH && count_value == 0) zc = 1'b1;
        #10 rst_n = 1'b1;
        #10;

        // count, the last edge left high for the zc case
        for (int edge_index = 1; edge_index <= count_value; edge_index++) begin
            #40 zc = 1'b1;
            if (edge_index < count_value || side != SIDE_ZC_HIGH) #40 zc = 1'b0;
        end
        #10 n_reso = n_value[3:0];
        #10;

        case (side)
            SIDE_SWITCH2: sw2_on = 1'b1;
            SIDE_FINISH: begin
                sw2_on = 1'b1;
                #20 done = 1'b1;
            end
            SIDE_STALE_DONE: done = 1'b1;
            SIDE_TIMEOUT: timeout = 1'b1;
            SIDE_EVERY_INPUT: begin
                sw2_on = 1'b1;
                #20 done = 1'b1;
                #20 timeout = 1'b1;
                #20 zc = 1'b1;
            end
            SIDE_IDLE, SIDE_ZC_HIGH: ;
        endcase
        #10;

        reached[{n_reso, dut.count, dut.fire, dut.finish, zc, done, timeout, sw2_on}] = 1'b1;

        // reset with the inputs held, then released with switch 2 still closed, so that a
        // finish left set would stop the count that follows
        rst_n = 1'b0;
        #5 check_outputs(1'b0, {where, ", reset asserted"});
        zc      = 1'b0;
        done    = 1'b0;
        timeout = 1'b0;
        #5 check_outputs(1'b0, {where, ", inputs idle in reset"});
        #5 rst_n = 1'b1;
        #5 check_outputs(1'b0, {where, ", reset released"});

        check_fresh_count({where, ", after reset"});
    endtask

    initial begin
        unknown_outputs = 0;
        output_checks   = 0;
        messages        = 0;

        // power-up with reset asserted, checked 1 ps in, before any input moves again
        rst_n = 1'b0;
        idle_inputs();
        n_reso = 4'd3;
        #0.001 check_outputs(1'b0, "end of time zero");
        #20 check_outputs(1'b0, "power-up reset");
        rst_n = 1'b1;
        #5 check_outputs(1'b0, "power-up reset released");
        check_fresh_count("after power-up");

        for (int scenario = 0; scenario < SCENARIOS; scenario++) begin
            int n_value;
            int count_value;
            bit fired;
            int side;

            n_value     = 1 + scenario % N_VALUES;
            count_value = (scenario / N_VALUES) % COUNT_SPAN;
            fired       = (scenario / (N_VALUES * COUNT_SPAN)) % 2;
            side        = scenario / (N_VALUES * COUNT_SPAN * 2);

            // fire comes with at least one edge, and fifteen edges always fire
            if (fired ? count_value == 0 : count_value == COUNT_SPAN - 1) continue;

            run_scenario(n_value, count_value, fired, side);
        end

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
