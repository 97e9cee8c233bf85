`timescale 1ns / 1ps

module rigtank_model;

    localparam real PI = 3.14159265358979;
    localparam real FIELD_HZ = 50.0e3;
    localparam int PASS_LIMIT = 8;
    localparam real CALIBRATION_TOLERANCE = 0.01;
    localparam real NEVER = 1.0e30;
    localparam int PARAMETER_COUNT = 36;

    // parameter file
    string parameter_names [PARAMETER_COUNT];
    real   parameter_values [PARAMETER_COUNT];
    bit    parameter_seen [PARAMETER_COUNT];

    // run settings
    string parameter_file;
    real   power_target;
    int    n_reso, zcd_code, osc_code, delay_code, events;
    real   coarse_step_ns, fine_step_ns, fixed_emf;
    bit    trace;

    // bench and blocks, SI units except times in ns
    real vdd, vbat, inductance, coil_resistance, tank_capacitance, pad_capacitance;
    real battery_resistance, rsw1, rsw2, gate_energy_vbat, gate_energy_vdd;
    real charge_to_sw2_on_ns, close_delay_ns, done_to_sw2_off_ns, return_gap_ns;
    real zcd_delay_ns, zcd_supply, arm_shallow, arm_deep_level;
    real clock_period_ns, ring_energy, ring_vdd_static, start_delay_ns;
    real decision_delay_ns, detector_offset, detector_energy, timer_ns;
    real sequencer_energy_per_event, static_vdd, static_vbat;

    // sequencer pins
    logic rst_n, zc, done, timeout, sw2_on;
    logic charge, arm_deep;

    rigtank_sequencer sequencer (
        .rst_n   (rst_n),
        .zc      (zc),
        .done    (done),
        .timeout (timeout),
        .sw2_on  (sw2_on),
        .n_reso  (n_reso[3:0]),
        .charge  (charge),
        .arm_deep(arm_deep)
    );

    // tank state
    // In resonance lx sits on vc through switch 1, and both pads lump into one capacitor.
    real emf_amplitude, pass_start_ns;
    real coil_current, vc, lx;
    bit  switch1_closed, switch2_closed;
    bit  zc_pending;
    logic charge_seen;

    // scheduled events, ns
    real zc_rise_at, switch1_open_at, switch2_close_at, clock_at, done_at, timeout_at;
    real switch2_open_at, switch1_close_at, settle_at, release_at, switch2_closed_ns;

    // window tallies
    bit  counting;
    int  switch_count, window_events, cycles, ended_by_done, timeouts;
    real window_start_ns, window_stop_ns;
    real received, coil_loss, switch1_loss, switch2_loss, battery_loss, battery_delivered;
    real stored_at_start, open_current_sum, open_current_min, open_current_max, vc_at_switch_max;

    function automatic int parameter_index(input string name);
        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (parameter_names[k] == name) return k;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return parameter_values[parameter_index(name)];
    endfunction

    function automatic real minimum(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    function automatic real maximum(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    function automatic real magnitude(input real a);
        return (a < 0.0) ? -a : a;
    endfunction

    task automatic read_parameters();
        int file, line_count, fields, index, cut;
        string line, name, rest;
        real value;

        parameter_names = '{
            "vdd_v", "vbat_v", "temp_c", "coil_inductance_h", "coil_resistance_ohm",
            "tank_capacitance_f", "pad_capacitance_f", "battery_resistance_ohm", "rsw1_ohm",
            "rsw2_ohm", "gate_energy_vbat_pj", "gate_energy_vdd_pj", "charge_to_sw2_on_ns",
            "close_delay_ns", "done_to_sw2_off_ns", "return_gap_ns", "zcd_delay_ns_code2",
            "zcd_delay_ns_code4", "zcd_delay_ns_code8", "zcd_supply_na_code2",
            "zcd_supply_na_code4", "zcd_supply_na_code8", "arm_shallow_mv", "arm_deep_mv",
            "ring_freq_mhz", "ring_energy_pj_per_cycle", "ring_vdd_static_na",
            "start_delay_ns_code0", "start_delay_ns_per_code", "det_decision_delay_ns",
            "det_offset_mv", "det_energy_pj_per_cycle", "timer_us", "sequencer_energy_pj",
            "static_vdd_na", "static_vbat_na"};
        for (int k = 0; k < PARAMETER_COUNT; k++) parameter_seen[k] = 0;

        file = $fopen(parameter_file, "r");
        if (file == 0) $fatal(1, "cannot open the parameter file %s", parameter_file);
        line_count = 0;
        while ($fgets(line, file) != 0) begin
            line_count++;
            cut = line.len();
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#" && cut == line.len()) cut = k;
            line = line.substr(0, cut - 1);
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name == "") continue;
            if (fields != 2 || value != value)
                $fatal(1, "%s line %0d: not a 'name value' pair: %s", parameter_file, line_count, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", parameter_file, line_count, name);
            if (parameter_seen[index])
                $fatal(1, "%s line %0d: %s given twice", parameter_file, line_count, name);
            parameter_values[index] = value;
            parameter_seen[index] = 1;
        end
        $fclose(file);
        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (!parameter_seen[k])
                $fatal(1, "%s has no %s", parameter_file, parameter_names[k]);

        vdd = value_of("vdd_v");
        vbat = value_of("vbat_v");
        inductance = value_of("coil_inductance_h");
        coil_resistance = value_of("coil_resistance_ohm");
        tank_capacitance = value_of("tank_capacitance_f");
        pad_capacitance = value_of("pad_capacitance_f");
        battery_resistance = value_of("battery_resistance_ohm");
        rsw1 = value_of("rsw1_ohm");
        rsw2 = value_of("rsw2_ohm");
        gate_energy_vbat = 1e-12 * value_of("gate_energy_vbat_pj");
        gate_energy_vdd = 1e-12 * value_of("gate_energy_vdd_pj");
        charge_to_sw2_on_ns = value_of("charge_to_sw2_on_ns");
        close_delay_ns = value_of("close_delay_ns");
        done_to_sw2_off_ns = value_of("done_to_sw2_off_ns");
        return_gap_ns = value_of("return_gap_ns");
        arm_shallow = 1e-3 * value_of("arm_shallow_mv");
        arm_deep_level = 1e-3 * value_of("arm_deep_mv");
        clock_period_ns = 1e3 / value_of("ring_freq_mhz");
        ring_energy = 1e-12 * value_of("ring_energy_pj_per_cycle");
        ring_vdd_static = 1e-9 * value_of("ring_vdd_static_na");
        start_delay_ns = value_of("start_delay_ns_code0") + delay_code * value_of("start_delay_ns_per_code");
        decision_delay_ns = value_of("det_decision_delay_ns");
        detector_offset = 1e-3 * value_of("det_offset_mv");
        detector_energy = 1e-12 * value_of("det_energy_pj_per_cycle");
        timer_ns = 1e3 * value_of("timer_us");
        sequencer_energy_per_event = 1e-12 * value_of("sequencer_energy_pj");
        static_vdd = 1e-9 * value_of("static_vdd_na");
        static_vbat = 1e-9 * value_of("static_vbat_na");

        // only the codes that the decks use are characterised
        case (zcd_code)
            2: begin zcd_delay_ns = value_of("zcd_delay_ns_code2"); zcd_supply = 1e-9 * value_of("zcd_supply_na_code2"); end
            4: begin zcd_delay_ns = value_of("zcd_delay_ns_code4"); zcd_supply = 1e-9 * value_of("zcd_supply_na_code4"); end
            8: begin zcd_delay_ns = value_of("zcd_delay_ns_code8"); zcd_supply = 1e-9 * value_of("zcd_supply_na_code8"); end
            default: $fatal(1, "zero-crossing code %0d has no figures (2, 4 and 8 only)", zcd_code);
        endcase

        if (charge_to_sw2_on_ns < close_delay_ns || close_delay_ns <= 0.0 || return_gap_ns <= 0.0)
            $fatal(1, "switch timing is not break-before-make");
        if (clock_period_ns <= 0.0 || timer_ns <= 0.0 || inductance <= 0.0 || pad_capacitance <= 0.0)
            $fatal(1, "a ring, timer or bench figure is not positive");
    endtask

    task automatic read_settings();
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("power=%f", power_target) || !(power_target > 0.0)) $fatal(1, "no +power=P_IN in W");
        if (!$value$plusargs("n_reso=%d", n_reso) || n_reso < 1 || n_reso > 15) $fatal(1, "+n_reso must be 1 to 15");
        if (!$value$plusargs("zcd_code=%d", zcd_code)) $fatal(1, "no +zcd_code");
        if (!$value$plusargs("osc_code=%d", osc_code)) $fatal(1, "no +osc_code");
        if (!$value$plusargs("delay_code=%d", delay_code) || delay_code < 0 || delay_code > 7)
            $fatal(1, "+delay_code must be 0 to 7");
        if (!$value$plusargs("events=%d", events)) events = 10;
        if (events < 1) $fatal(1, "+events must be at least 1");
        if (!$value$plusargs("coarse_step_ns=%f", coarse_step_ns)) coarse_step_ns = 20.0;
        if (!$value$plusargs("fine_step_ns=%f", fine_step_ns)) fine_step_ns = 0.5;
        trace = $test$plusargs("trace");
        if (!$value$plusargs("emf_mv=%f", fixed_emf)) fixed_emf = 0.0;
        if (!(coarse_step_ns >= 0.01) || !(fine_step_ns >= 0.01)) $fatal(1, "steps under 10 ps are not resolved");

        // the ring frequency is characterised at code 8 alone
        if (osc_code != 8) $fatal(1, "osc code %0d has no figures (8 only)", osc_code);
    endtask

    // field e = E sin(wt), mean over a step
    function automatic real emf_mean(input real from_ns, input real to_ns);
        real omega, t0, t1;
        omega = 2.0 * PI * FIELD_HZ;
        t0 = 1e-9 * (from_ns - pass_start_ns);
        t1 = 1e-9 * (to_ns - pass_start_ns);
        if (t1 - t0 < 1e-15) return emf_amplitude * $sin(omega * t0);
        return emf_amplitude * ($cos(omega * t0) - $cos(omega * t1)) / (omega * (t1 - t0));
    endfunction

    function automatic real stored_energy();
        if (switch1_closed)
            return 0.5 * inductance * coil_current ** 2
                 + 0.5 * (tank_capacitance + 2.0 * pad_capacitance) * vc ** 2;
        return 0.5 * inductance * coil_current ** 2
             + 0.5 * (tank_capacitance + pad_capacitance) * vc ** 2
             + 0.5 * pad_capacitance * lx ** 2;
    endfunction

    // tank over one step, trapezoidal
    // Each loss and source term is taken at the step's midpoint values, which makes the
    // discrete energy balance exact, so the tallies add up to the received energy.
    task automatic advance(input real from_ns, input real to_ns);
        real h, emf, capacitance, resistance, current_mid, voltage_mid, a, g, battery_current;
        real vc_before;

        h = 1e-9 * (to_ns - from_ns);
        if (h <= 0.0) return;
        emf = emf_mean(from_ns, to_ns);
        vc_before = vc;

        if (switch1_closed) begin
            // resonance: L di/dt = e - (R_L + R_SW1) i - v_C, C dv_C/dt = i
            capacitance = tank_capacitance + 2.0 * pad_capacitance;
            resistance = coil_resistance + rsw1;
            current_mid = (emf - vc + 2.0 * inductance * coil_current / h)
                        / (2.0 * inductance / h + resistance + h / (2.0 * capacitance));
            coil_current = 2.0 * current_mid - coil_current;
            vc = vc + h * current_mid / capacitance;
            lx = vc;
            if (counting) begin
                received += h * emf * current_mid;
                coil_loss += h * coil_resistance * current_mid ** 2;
                switch1_loss += h * rsw1 * current_mid ** 2;
            end
        end else if (!switch2_closed) begin
            // lx floating: L di/dt = e - R_L i - v_lx, C_lx dv_lx/dt = i
            current_mid = (emf - lx + 2.0 * inductance * coil_current / h)
                        / (2.0 * inductance / h + coil_resistance + h / (2.0 * pad_capacitance));
            coil_current = 2.0 * current_mid - coil_current;
            lx = lx + h * current_mid / pad_capacitance;
            if (counting) begin
                received += h * emf * current_mid;
                coil_loss += h * coil_resistance * current_mid ** 2;
            end
        end else begin
            // charging: L di/dt = e - R_L i - v_lx, C_lx dv_lx/dt = i - (v_lx - V_BAT) / (R_SW2 + R_BAT)
            g = 1.0 / (rsw2 + battery_resistance);
            a = h / (2.0 * pad_capacitance);
            current_mid = (emf + 2.0 * inductance * coil_current / h - (lx + a * g * vbat) / (1.0 + a * g))
                        / (2.0 * inductance / h + coil_resistance + a / (1.0 + a * g));
            voltage_mid = (lx + a * (current_mid + g * vbat)) / (1.0 + a * g);
            battery_current = g * (voltage_mid - vbat);
            coil_current = 2.0 * current_mid - coil_current;
            lx = 2.0 * voltage_mid - lx;
            if (counting) begin
                received += h * emf * current_mid;
                coil_loss += h * coil_resistance * current_mid ** 2;
                switch2_loss += h * rsw2 * battery_current ** 2;
                battery_loss += h * battery_resistance * battery_current ** 2;
                battery_delivered += h * vbat * battery_current;
            end
        end

        zero_cross_detector(vc_before, from_ns, to_ns);
    endtask

    // zero-crossing detector
    // zc rises zcd_delay after V_C rises through 0 V, and falls (arms) only below -V_arm.
    task automatic zero_cross_detector(input real vc_before, input real from_ns, input real to_ns);
        real crossing_ns, level;

        level = arm_deep ? arm_deep_level : arm_shallow;
        if (vc < -level && (zc || zc_pending)) begin
            zc = 0;
            zc_pending = 0;
            zc_rise_at = NEVER;
        end
        if (!zc && !zc_pending && vc_before < 0.0 && vc >= 0.0) begin
            crossing_ns = from_ns + (to_ns - from_ns) * (-vc_before) / (vc - vc_before);
            zc_pending = 1;
            zc_rise_at = crossing_ns + zcd_delay_ns;
        end
    endtask

    function automatic real next_event();
        real next;
        next = minimum(zc_rise_at, minimum(switch1_open_at, switch2_close_at));
        next = minimum(next, minimum(clock_at, minimum(done_at, timeout_at)));
        next = minimum(next, minimum(switch2_open_at, minimum(switch1_close_at, minimum(settle_at, release_at))));
        return next;
    endfunction

    // the sequencer is zero-delay logic, read one step of 1 ps after its inputs move
    task automatic sequencer_inputs_moved();
        settle_at = $realtime + 0.001;
    endtask

    task automatic handle_events();
        real now, v_merge, capacitance_vc, vc_before;
        now = $realtime;

        if (release_at <= now + 0.0005) begin
            release_at = NEVER;
            rst_n = 1;
            sequencer_inputs_moved();
        end

        if (zc_rise_at <= now + 0.0005) begin
            zc_rise_at = NEVER;
            zc_pending = 0;
            zc = 1;
            sequencer_inputs_moved();
        end

        if (switch1_open_at <= now + 0.0005) begin
            switch1_open_at = NEVER;
            switch1_closed = 0;
            lx = vc;
            if (counting) vc_at_switch_max = maximum(vc_at_switch_max, magnitude(vc));
            if (trace) $display("event %0d at %0.3f us: switch 1 opens, v_C %0.2f mV, coil %0.3f uA, stored %0.2f pJ",
                                switch_count, 1e-3 * (now - pass_start_ns), 1e3 * vc, 1e6 * coil_current,
                                1e12 * 0.5 * inductance * coil_current ** 2);
        end

        if (switch2_close_at <= now + 0.0005) begin
            switch2_close_at = NEVER;
            if (switch1_closed) $fatal(1, "switch 2 closed with switch 1 on at %0.3f ns", now);
            switch2_closed = 1;
            switch2_closed_ns = now;
            sw2_on = 1;
            if (trace) $display("  switch 2 closes, lx - vbat %0.1f mV, delivered so far %0.2f pJ", 1e3 * (lx - vbat), 1e12 * battery_delivered);
            clock_at = now + start_delay_ns;
            timeout_at = now + timer_ns;
            sequencer_inputs_moved();
        end

        // V_BAT detector, lx - vbat = i R_SW2 while switch 2 is on
        if (clock_at <= now + 0.0005) begin
            if (counting) cycles++;
            if (coil_current * rsw2 < detector_offset && !done && done_at == NEVER)
                done_at = now + decision_delay_ns;
            clock_at = clock_at + clock_period_ns;
        end

        if (done_at <= now + 0.0005) begin
            done_at = NEVER;
            done = 1;
            sequencer_inputs_moved();
        end

        if (timeout_at <= now + 0.0005) begin
            timeout_at = NEVER;
            timeout = 1;
            sequencer_inputs_moved();
        end

        if (switch2_open_at <= now + 0.0005) begin
            switch2_open_at = NEVER;
            switch2_closed = 0;
            sw2_on = 0;
            if (trace) $display("  switch 2 opens after %0.1f ns, %0s, coil %0.2f uA, delivered so far %0.2f pJ",
                                now - switch2_closed_ns, done ? "done" : "timeout", 1e6 * coil_current, 1e12 * battery_delivered);
            if (counting) begin
                if (done) ended_by_done++;
                else timeouts++;
                open_current_sum += coil_current;
                open_current_min = minimum(open_current_min, coil_current);
                open_current_max = maximum(open_current_max, coil_current);
            end
            // the ring stops, the detector latch and the timer reset
            done = 0;
            timeout = 0;
            done_at = NEVER;
            clock_at = NEVER;
            timeout_at = NEVER;
            switch1_close_at = now + return_gap_ns;
            sequencer_inputs_moved();
        end

        // switch 1 closing shares the charge on lx with the tank
        // v = (C_vc v_C + C_lx v_lx) / (C_vc + C_lx), and 1/2 C_series (v_lx - v_C)^2 is lost in switch 1
        if (switch1_close_at <= now + 0.0005) begin
            switch1_close_at = NEVER;
            if (switch2_closed) $fatal(1, "switch 1 closed with switch 2 on at %0.3f ns", now);
            capacitance_vc = tank_capacitance + pad_capacitance;
            v_merge = (capacitance_vc * vc + pad_capacitance * lx) / (capacitance_vc + pad_capacitance);
            if (counting)
                switch1_loss += 0.5 * capacitance_vc * pad_capacitance / (capacitance_vc + pad_capacitance) * (lx - vc) ** 2;
            vc_before = vc;
            vc = v_merge;
            lx = v_merge;
            switch1_closed = 1;
            zero_cross_detector(vc_before, now, now);
        end

        if (settle_at <= now + 0.0005) settle_at = NEVER;
    endtask

    // switch into charging and its end, from the sequencer's charge output
    task automatic watch_sequencer();
        real now;
        now = $realtime;
        if (charge === 1'b1 && charge_seen !== 1'b1) begin
            switch_count++;
            if (switch_count == 1) begin
                counting = 1;
                window_start_ns = now;
                stored_at_start = stored_energy();
            end
            if (switch_count == events + 1) begin
                counting = 0;
                window_stop_ns = now;
            end
            if (counting) window_events++;
            switch1_open_at = now + charge_to_sw2_on_ns - close_delay_ns;
            switch2_close_at = now + charge_to_sw2_on_ns;
        end
        if (charge === 1'b0 && charge_seen === 1'b1)
            switch2_open_at = now + done_to_sw2_off_ns;
        charge_seen = charge;
    endtask

    task automatic run_window();
        real step_ns, previous_ns, target_ns, last_switch_ns, balance;

        // tank at rest, sequencer in reset for 1 us
        pass_start_ns = $realtime;
        coil_current = 0.0;
        vc = 0.0;
        lx = 0.0;
        switch1_closed = 1;
        switch2_closed = 0;
        zc = 1;
        zc_pending = 0;
        done = 0;
        timeout = 0;
        sw2_on = 0;
        rst_n = 0;
        zc_rise_at = NEVER;
        switch1_open_at = NEVER;
        switch2_close_at = NEVER;
        clock_at = NEVER;
        done_at = NEVER;
        timeout_at = NEVER;
        switch2_open_at = NEVER;
        switch1_close_at = NEVER;
        release_at = pass_start_ns + 1000.0;
        settle_at = pass_start_ns + 0.001;
        counting = 0;
        switch_count = 0;
        window_events = 0;
        cycles = 0;
        ended_by_done = 0;
        timeouts = 0;
        received = 0.0;
        coil_loss = 0.0;
        switch1_loss = 0.0;
        switch2_loss = 0.0;
        battery_loss = 0.0;
        battery_delivered = 0.0;
        open_current_sum = 0.0;
        open_current_min = NEVER;
        open_current_max = -NEVER;
        vc_at_switch_max = 0.0;
        charge_seen = 1'b0;
        previous_ns = $realtime;
        last_switch_ns = pass_start_ns;

        while (switch_count < events + 1) begin
            step_ns = (switch1_closed && !switch2_closed && charge !== 1'b1) ? coarse_step_ns : fine_step_ns;
            target_ns = minimum(previous_ns + step_ns, next_event());
            if (target_ns - $realtime >= 0.0005) #(target_ns - $realtime);
            advance(previous_ns, $realtime);
            previous_ns = $realtime;
            handle_events();
            watch_sequencer();
            if (charge === 1'b1 && switch_count > 0) last_switch_ns = $realtime;

            // no switch within 20 periods more than N means no event will come
            if ($realtime - last_switch_ns > 1e9 * (n_reso + 20) / FIELD_HZ)
                $fatal(1, "no switch into charging within %0d periods (emf %0.3f mV, %0d switches)",
                       n_reso + 20, 1e3 * emf_amplitude, switch_count);
        end

        balance = received - coil_loss - switch1_loss - switch2_loss - battery_loss - battery_delivered
                - (stored_energy() - stored_at_start);
        if (trace)
            $display("window: received %0.2f pJ, coil %0.2f, switch 1 %0.2f, switch 2 %0.2f, battery resistor %0.2f, battery %0.2f, stored %0.2f to %0.2f, balance %0.4f",
                     1e12 * received, 1e12 * coil_loss, 1e12 * switch1_loss, 1e12 * switch2_loss, 1e12 * battery_loss,
                     1e12 * battery_delivered, 1e12 * stored_at_start, 1e12 * stored_energy(), 1e12 * balance);
        if (magnitude(balance) > 1e-3 * received + 1e-15)
            $fatal(1, "tank energy does not balance: %0.4g pJ of %0.4g pJ received", 1e12 * balance, 1e12 * received);
    endtask

    // build-up from rest stores a share 1 - (1 - exp(-x)) / x of what it draws, x = N T / tau
    function automatic real first_guess();
        real resistance, tau, x, share;
        resistance = coil_resistance + rsw1;
        tau = 2.0 * inductance / resistance;
        x = n_reso / FIELD_HZ / tau;
        share = 1.0 - (1.0 - $exp(-x)) / x;
        return $sqrt(2.0 * resistance * power_target / share);
    endfunction

    initial begin
        int passes;
        real emf_low, emf_high, power_low, power_high;
        real span, p_in, supply_energy, sequencer_energy, battery_energy, net_energy;
        real conduction, switching, control, vbat_drawn;
        bit calibrated;

        read_settings();
        read_parameters();

        // EMF calibration, P_IN scales as E^2
        // P_IN steps where the detector's deciding clock edge moves by a period, so a plain
        // rescale can hop across the target. Once passes lie on both sides, the next EMF
        // comes from the log-log secant between the closest of them, kept inside the bracket.
        // +emf_mv runs one window at that field instead.
        emf_amplitude = (fixed_emf > 0.0) ? 1e-3 * fixed_emf : first_guess();
        calibrated = 0;
        emf_low = 0.0;
        emf_high = 0.0;
        for (passes = 1; passes <= PASS_LIMIT; passes++) begin
            run_window();
            p_in = received / (1e-9 * (window_stop_ns - window_start_ns));
            if (trace) $display("calibration pass %0d: emf %0.4f mV, P_IN %0.4f uW", passes, 1e3 * emf_amplitude, 1e6 * p_in);
            if (fixed_emf > 0.0 || magnitude(p_in / power_target - 1.0) <= CALIBRATION_TOLERANCE) begin
                calibrated = 1;
                break;
            end
            if (p_in < power_target && (emf_low == 0.0 || emf_amplitude > emf_low)) begin
                emf_low = emf_amplitude;
                power_low = p_in;
            end
            if (p_in > power_target && (emf_high == 0.0 || emf_amplitude < emf_high)) begin
                emf_high = emf_amplitude;
                power_high = p_in;
            end
            if (passes == PASS_LIMIT) break;
            emf_amplitude = emf_amplitude * $sqrt(power_target / p_in);
            if (emf_low > 0.0 && emf_high > 0.0) begin
                if (power_high > power_low)
                    emf_amplitude = $exp($ln(emf_low) + ($ln(emf_high) - $ln(emf_low))
                                  * ($ln(power_target) - $ln(power_low)) / ($ln(power_high) - $ln(power_low)));
                if (!(emf_amplitude > emf_low + 0.1 * (emf_high - emf_low)
                      && emf_amplitude < emf_high - 0.1 * (emf_high - emf_low)))
                    emf_amplitude = $sqrt(emf_low * emf_high);
            end
        end
        if (!calibrated)
            $fatal(1, "calibration failed: P_IN %0.4f uW against %0.4f uW after %0d passes",
                   1e6 * p_in, 1e6 * power_target, PASS_LIMIT);

        // energy over the window
        // battery = delivered less what the V_BAT domain draws, net = battery - supply - sequencer
        span = 1e-9 * (window_stop_ns - window_start_ns);
        vbat_drawn = window_events * gate_energy_vbat + cycles * (ring_energy + detector_energy)
                   + static_vbat * vbat * span;
        battery_energy = battery_delivered - vbat_drawn;
        supply_energy = window_events * gate_energy_vdd + (zcd_supply + ring_vdd_static + static_vdd) * vdd * span;
        sequencer_energy = window_events * sequencer_energy_per_event;
        net_energy = battery_energy - supply_energy - sequencer_energy;

        // loss budget terms
        conduction = switch1_loss + switch2_loss;
        switching = window_events * (gate_energy_vbat + gate_energy_vdd);
        control = cycles * (ring_energy + detector_energy) + sequencer_energy
                + (zcd_supply + ring_vdd_static + static_vdd) * vdd * span + static_vbat * vbat * span;

        $display("p_in_uw = %.6g", 1e6 * p_in);
        $display("emf_mv = %.6g", 1e3 * emf_amplitude);
        $display("received_energy_pj = %.6g", 1e12 * received);
        $display("battery_energy_pj = %.6g", 1e12 * battery_energy);
        $display("supply_energy_pj = %.6g", 1e12 * supply_energy);
        $display("sequencer_energy_pj = %.6g", 1e12 * sequencer_energy);
        $display("net_energy_pj = %.6g", 1e12 * net_energy);
        $display("efficiency_pct = %.6g", 100.0 * net_energy / received);
        $display("supply_current_na = %.6g", 1e9 * (supply_energy + sequencer_energy) / (vdd * span));
        $display("conduction_pj_per_event = %.6g", 1e12 * conduction / window_events);
        $display("switching_pj_per_event = %.6g", 1e12 * switching / window_events);
        $display("control_pj_per_event = %.6g", 1e12 * control / window_events);
        $display("coil_loss_pj_per_event = %.6g", 1e12 * coil_loss / window_events);
        $display("battery_resistance_pj_per_event = %.6g", 1e12 * battery_loss / window_events);
        $display("windows_ended_by_done = %0d", ended_by_done);
        $display("timeouts = %0d", timeouts);
        $display("det_clk_cycles_per_event = %.6g", 1.0 * cycles / window_events);
        $display("coil_current_at_open_ua = %.6g", 1e6 * open_current_sum / window_events);
        $display("coil_current_at_open_min_ua = %.6g", 1e6 * open_current_min);
        $display("coil_current_at_open_max_ua = %.6g", 1e6 * open_current_max);
        $display("vc_at_switch_mv = %.6g", 1e3 * vc_at_switch_max);
        $display("window_us = %.6g", 1e6 * span);
        $display("resonance_cycles_per_event = %.4g", span * FIELD_HZ / window_events);
        $display("calibration_passes = %0d", (fixed_emf > 0.0) ? 0 : passes);
        $finish;
    end

endmodule
