// stands in for the model in the tests of bench/model.py: prints every figure that the bench
// reads at +power=4e-6, and at other powers stops (1e-6), leaves a figure out (2e-6) or
// garbles a value (3e-6)
module model_stub;
    real power;

    initial begin
        if (!$value$plusargs("power=%g", power)) $fatal(1, "no +power");
        if (power == 1e-6) $fatal(1, "calibration did not converge");
        $display("calibration pass 1 of 3");
        $display("p_in_uw = 3.98");
        $display("emf_mv = 65.2");
        $display("received_energy_pj = 2400");
        $display("battery_energy_pj = 1700");
        $display("supply_energy_pj = 120");
        $display("sequencer_energy_pj = 46");
        $display("net_energy_pj = 1534");
        if (power == 3e-6) $display("efficiency_pct = 63.9.1");
        else $display("efficiency_pct = 63.9");
        $display("conduction_pj_per_event = 61.5");
        $display("switching_pj_per_event = 10.1");
        $display("control_pj_per_event = 24.2");
        $display("windows_ended_by_done = 10");
        $display("timeouts = 0");
        if (power != 2e-6) $display("det_clk_cycles_per_event = 6.1");
        $display("coil_current_at_open_ua = -11.5");
        $display("calibration_passes = 2");
        $finish;
    end
endmodule
