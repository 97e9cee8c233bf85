`timescale 1ns / 1ps

module rigtank_model;

    localparam real PI = 3.14159265358979;
    localparam real FIELD_HZ = 50.0e3;
    localparam int PASS_LIMIT = 8;
    localparam real CALIBRATION_TOLERANCE = 0.01;
    localparam real NEVER = 1.0e30;
    localparam int PARAMETER_COUNT = 30;
    localparam int CODES = 16;
    localparam int RECORD_LIMIT = 1000;
    localparam real LEVEL_BASE = 0.25;
    // the peak detector's budget while enabled, in place of a block figure
    localparam real PEAK_SUPPLY = 15e-9;

    // parameter file
    // Coded figures (zcd_delay_ns_codeK, zcd_supply_na_codeK, ring_freq_mhz_codeK,
    // ring_energy_pj_per_cycle_codeK) sit at family * CODES + K.
    string parameter_names [PARAMETER_COUNT];
    real   parameter_values [PARAMETER_COUNT];
    bit    parameter_seen [PARAMETER_COUNT];
    string code_families [4];
    real   coded_values [4 * CODES];
    bit    coded_seen [4 * CODES];

    // run settings
    string parameter_file;
    real   power_target;
    int    events, step_event, return_event;
    logic  [3:0] pin_n, pin_zcd, pin_osc;
    logic  [2:0] pin_delay;
    real   coarse_step_ns, fine_step_ns, fixed_emf, guess_emf, step_emf, start_emf;
    real   level_error, level_offset, level_moves [8];
    int    pins_until_event;
    bit    trace, auto_mode, records;
    logic  auto_pin;

    // bench and blocks, SI units except times in ns
    real vdd, vbat, inductance, coil_resistance, tank_capacitance, pad_capacitance;
    real battery_resistance, rsw1, rsw2, gate_energy_vbat, gate_energy_vdd;
    real charge_to_sw2_on_ns, close_delay_ns, done_to_sw2_off_ns, return_gap_ns;
    real zcd_delay_ns, zcd_supply, arm_shallow, arm_deep_level;
    real clock_period_ns, ring_energy, ring_vdd_static, start_delay_ns, peak_level;
    real decision_delay_ns, detector_offset, detector_energy, timer_ns;
    real sequencer_transition, sequencer_leakage, static_vdd, static_vbat;

    // sequencer and tracker pins
    logic rst_n, zc, done, timeout, sw2_on, below;
    logic charge, arm_deep, peak_enable, peak_clear;
    logic [3:0] n_reso, zcd_code, osc_code;
    logic [2:0] delay_code, pk_code;

    rigtank_track tracker (
        .auto      (auto_pin),
        .rst_n     (rst_n),
        .charge    (charge),
        .sw2_on    (sw2_on),
        .timeout   (timeout),
        .arm_deep  (arm_deep),
        .below     (below),
        .n_pin     (pin_n),
        .zcd_pin   (pin_zcd),
        .osc_pin   (pin_osc),
        .delay_pin (pin_delay),
        .n_reso    (n_reso),
        .zcd_code  (zcd_code),
        .osc_code  (osc_code),
        .delay_code(delay_code),
        .pk_code   (pk_code),
        .enable    (peak_enable),
        .clear     (peak_clear)
    );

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
    int  switch_count, window_events, window_transitions, cycles, ended_by_done, timeouts;
    bit  window_closed;
    real window_start_ns, window_stop_ns;
    real received, coil_loss, switch1_loss, switch2_loss, battery_loss, battery_delivered;
    real stored_at_start, open_current_sum, open_current_min, open_current_max, vc_at_switch_max;

    // event records, each from switch 1 closing to its next closing
    int    record_count, record_cycles, record_cycles_at_start;
    int    record_n, record_zcd, record_osc, record_delay, record_pk;
    bit    record_by_done;
    real   record_start_ns, record_received, record_received_at_start;
    real   record_delivered, record_delivered_at_start, record_enabled_ns, record_enabled_at_start;
    real   record_trough, record_open_current, record_vc_at_switch;
    real   record_received_sum, record_net_sum;
    int    record_done_count, record_timeout_count;
    string record_lines [RECORD_LIMIT];

    function automatic int parameter_index(input string name);
        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (parameter_names[k] == name) return k;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return parameter_values[parameter_index(name)];
    endfunction

    // The time loop's tasks and functions are static. Icarus allocates an automatic one's frame at
    // every call, which made a run 1.7 times as long.
    function real minimum(input real a, input real b);
        return (a < b) ? a : b;
    endfunction

    function real maximum(input real a, input real b);
        return (a > b) ? a : b;
    endfunction

    // zc rises and falls N times, charge and done twice, and the cells leak over the event
    function real sequencer_event_energy(input int n, input real span);
        return (2 * n + 4) * sequencer_transition + sequencer_leakage * span;
    endfunction

    function real magnitude(input real a);
        return (a < 0.0) ? -a : a;
    endfunction

    // code K of a family name such as zcd_delay_ns_code12, or -1
    function automatic int code_of(input string name, input string prefix);
        string digits;
        if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
        digits = name.substr(prefix.len(), name.len() - 1);
        if (digits.len() > 2 || (digits.len() == 2 && digits[0] == "0")) return -1;
        for (int k = 0; k < digits.len(); k++)
            if (digits[k] < "0" || digits[k] > "9") return -1;
        return (digits.atoi() < CODES) ? digits.atoi() : -1;
    endfunction

    function automatic bit carries(input int family, input int code);
        return code >= 0 && code < CODES && coded_seen[family * CODES + code] && coded_seen[(family + 1) * CODES + code];
    endfunction

    function automatic string codes_carried(input int family);
        string list;
        list = "";
        for (int k = 0; k < CODES; k++)
            if (carries(family, k)) begin
                if (list == "") list = $sformatf("%0d", k);
                else list = $sformatf("%s, %0d", list, k);
            end
        if (list == "") list = "none";
        return list;
    endfunction

    task read_parameters();
        int file, line_count, fields, index, cut, code, family;
        string line, name, rest;
        real value;

        parameter_names = '{
            "vdd_v", "vbat_v", "temp_c", "coil_inductance_h", "coil_resistance_ohm",
            "tank_capacitance_f", "pad_capacitance_f", "battery_resistance_ohm", "rsw1_ohm",
            "rsw2_ohm", "gate_energy_vbat_pj", "gate_energy_vdd_pj", "charge_to_sw2_on_ns",
            "close_delay_ns", "done_to_sw2_off_ns", "return_gap_ns", "arm_shallow_mv", "arm_deep_mv",
            "ring_vdd_static_na", "start_delay_ns_code0", "start_delay_ns_per_code", "det_decision_delay_ns",
            "det_offset_mv", "det_energy_pj_per_cycle", "timer_us", "sequencer_energy_pj",
            "sequencer_transition_pj", "sequencer_leakage_nw", "static_vdd_na", "static_vbat_na"};
        code_families = '{"zcd_delay_ns_code", "zcd_supply_na_code", "ring_freq_mhz_code",
                          "ring_energy_pj_per_cycle_code"};
        for (int k = 0; k < PARAMETER_COUNT; k++) parameter_seen[k] = 0;
        for (int k = 0; k < 4 * CODES; k++) coded_seen[k] = 0;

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
            if (name == "ring_freq_mhz" || name == "ring_energy_pj_per_cycle")
                $fatal(1, "%s line %0d: %s is given for each ring code now, as %s_codeK", parameter_file,
                       line_count, name, name);
            index = parameter_index(name);
            family = -1;
            code = -1;
            if (index < 0)
                for (int f = 0; f < 4 && family < 0; f++) begin
                    code = code_of(name, code_families[f]);
                    if (code >= 0) family = f;
                end
            if (index < 0 && family < 0)
                $fatal(1, "%s line %0d: unknown parameter %s", parameter_file, line_count, name);
            if (index >= 0) begin
                if (parameter_seen[index])
                    $fatal(1, "%s line %0d: %s given twice", parameter_file, line_count, name);
                parameter_values[index] = value;
                parameter_seen[index] = 1;
            end else begin
                if (coded_seen[family * CODES + code])
                    $fatal(1, "%s line %0d: %s given twice", parameter_file, line_count, name);
                coded_values[family * CODES + code] = value;
                coded_seen[family * CODES + code] = 1;
            end
        end
        $fclose(file);
        for (int k = 0; k < PARAMETER_COUNT; k++)
            if (!parameter_seen[k])
                $fatal(1, "%s has no %s", parameter_file, parameter_names[k]);

        // a code's delay comes with its supply current, and a ring code's frequency with its energy
        for (int f = 0; f < 4; f += 2)
            for (int k = 0; k < CODES; k++)
                if (coded_seen[f * CODES + k] != coded_seen[(f + 1) * CODES + k])
                    $fatal(1, "%s has %s%0d without %s%0d", parameter_file,
                           code_families[coded_seen[f * CODES + k] ? f : f + 1], k,
                           code_families[coded_seen[f * CODES + k] ? f + 1 : f], k);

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
        ring_vdd_static = 1e-9 * value_of("ring_vdd_static_na");
        decision_delay_ns = value_of("det_decision_delay_ns");
        detector_offset = 1e-3 * value_of("det_offset_mv");
        detector_energy = 1e-12 * value_of("det_energy_pj_per_cycle");
        timer_ns = 1e3 * value_of("timer_us");
        // sequencer_energy_pj holds one event at the bench's own N, so the energy is built from
        // its parts for events of any N
        sequencer_transition = 1e-12 * value_of("sequencer_transition_pj");
        sequencer_leakage = 1e-9 * value_of("sequencer_leakage_nw");
        static_vdd = 1e-9 * value_of("static_vdd_na");
        static_vbat = 1e-9 * value_of("static_vbat_na");

        if (charge_to_sw2_on_ns < close_delay_ns || close_delay_ns <= 0.0 || return_gap_ns <= 0.0)
            $fatal(1, "switch timing is not break-before-make");
        if (timer_ns <= 0.0 || inductance <= 0.0 || pad_capacitance <= 0.0)
            $fatal(1, "a ring, timer or bench figure is not positive");
    endtask

    // block figures at the codes in force, and the peak detector's level
    task take_codes();
        if (!carries(0, zcd_code))
            $fatal(1, "zero-crossing code %0d has no figures in %s (it carries %s)", zcd_code, parameter_file,
                   codes_carried(0));
        if (!carries(2, osc_code))
            $fatal(1, "osc code %0d has no figures in %s (it carries %s)", osc_code, parameter_file,
                   codes_carried(2));
        zcd_delay_ns = coded_values[zcd_code];
        zcd_supply = 1e-9 * coded_values[CODES + zcd_code];
        clock_period_ns = 1e3 / coded_values[2 * CODES + osc_code];
        ring_energy = 1e-12 * coded_values[3 * CODES + osc_code];
        start_delay_ns = value_of("start_delay_ns_code0") + delay_code * value_of("start_delay_ns_per_code");
        peak_level = LEVEL_BASE * 2.0 ** (pk_code / 4.0) * (1.0 + level_error) * (1.0 + level_moves[pk_code])
                   + level_offset;
        if (clock_period_ns <= 0.0)
            $fatal(1, "a ring, timer or bench figure is not positive");
    endtask

    // the tracker's table as built
    task print_table();
        $display("table_source %s", tracker.TABLE_SOURCE);
        $display("table_digest %s", tracker.TABLE_DIGEST);
        $display("table_default n_reso=%0d reading=%0d", tracker.TABLE_DEFAULT_N, tracker.TABLE_DEFAULT_READING);
        for (int n = 1; n <= 15; n++) begin
            string next, zcd, osc, delay;
            next = "";
            zcd = "";
            osc = "";
            delay = "";
            for (int r = 0; r < 8; r++) begin
                next = {next, (r > 0) ? "," : "", $sformatf("%0d", tracker.table_next(n, r))};
                zcd = {zcd, (r > 0) ? "," : "", $sformatf("%0d", tracker.table_zcd(n, r))};
                osc = {osc, (r > 0) ? "," : "", $sformatf("%0d", tracker.table_osc(n, r))};
                delay = {delay, (r > 0) ? "," : "", $sformatf("%0d", tracker.table_delay(n, r))};
            end
            $display("table_n n_reso=%0d band=%0d top=%0d next=%s zcd_code=%s osc_code=%s delay_code=%s",
                     n, tracker.table_band(n), tracker.table_top(n), next, zcd, osc, delay);
        end
        for (int row = 0; row < tracker.TABLE_POWERS; row++)
            $display("table_power power_uw=%0.4g n_reso=%0d zcd_code=%0d osc_code=%0d delay_code=%0d emf_mv=%0.4g",
                     tracker.table_power_uw(row), tracker.table_power_n(row), tracker.table_power_zcd(row),
                     tracker.table_power_osc(row), tracker.table_power_delay(row), tracker.table_power_emf_mv(row));
    endtask

    task check_table_codes();
        for (int n = 1; n <= 15; n++)
            for (int r = 0; r < 8; r++)
                if (!carries(0, tracker.table_zcd(n, r)) || !carries(2, tracker.table_osc(n, r)))
                    $fatal(1, "the table's codes at N = %0d, reading %0d (zero-crossing %0d, osc %0d) are not all in %s (it carries %s and %s)",
                           n, r, tracker.table_zcd(n, r), tracker.table_osc(n, r), parameter_file, codes_carried(0),
                           codes_carried(2));
    endtask

    task read_settings();
        int pin, fields;
        string moves;

        trace = $test$plusargs("trace");
        // +pins_until_event runs on the pins and raises auto as switch 1 closes after that event
        if (!$value$plusargs("pins_until_event=%d", pins_until_event)) pins_until_event = 0;
        auto_mode = $test$plusargs("auto") || pins_until_event != 0;
        records = auto_mode || $test$plusargs("records");
        if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("events=%d", events)) events = 10;
        if (events < 1) $fatal(1, "+events must be at least 1");
        if (records && events >= RECORD_LIMIT) $fatal(1, "+events must stay below %0d with records", RECORD_LIMIT);
        if (!$value$plusargs("coarse_step_ns=%f", coarse_step_ns)) coarse_step_ns = 20.0;
        if (!$value$plusargs("fine_step_ns=%f", fine_step_ns)) fine_step_ns = 0.5;
        if (!$value$plusargs("emf_mv=%f", fixed_emf)) fixed_emf = 0.0;
        if (!$value$plusargs("emf_guess_mv=%f", guess_emf)) guess_emf = 0.0;
        if (!(coarse_step_ns >= 0.01) || !(fine_step_ns >= 0.01)) $fatal(1, "steps under 10 ps are not resolved");

        // peak detector levels, scaled by (1 + level_error) and moved by the comparator's offset
        if (!$value$plusargs("level_error=%f", level_error)) level_error = 0.0;
        if (!$value$plusargs("level_offset_mv=%f", level_offset)) level_offset = 0.0;
        if (!(level_error > -0.5 && level_error < 0.5)) $fatal(1, "+level_error must lie within +/-0.5");
        level_offset = 1e-3 * level_offset;
        // each level's own error, as fractions for levels 0 to 7
        for (int k = 0; k < 8; k++) level_moves[k] = 0.0;
        if ($value$plusargs("level_moves=%s", moves)) begin
            fields = $sscanf(moves, "%f,%f,%f,%f,%f,%f,%f,%f", level_moves[0], level_moves[1], level_moves[2],
                             level_moves[3], level_moves[4], level_moves[5], level_moves[6], level_moves[7]);
            if (fields != 8) $fatal(1, "+level_moves takes eight fractions separated by commas: %s", moves);
            for (int k = 0; k < 8; k++)
                if (!(level_moves[k] > -0.5 && level_moves[k] < 0.5))
                    $fatal(1, "+level_moves must lie within +/-0.5: %s", moves);
        end

        if (!$value$plusargs("step_event=%d", step_event)) step_event = 0;
        if (!$value$plusargs("return_event=%d", return_event)) return_event = 0;
        if (!$value$plusargs("step_emf_mv=%f", step_emf)) step_emf = 0.0;

        if (auto_mode) begin
            if ($test$plusargs("auto") && pins_until_event != 0)
                $fatal(1, "+auto and +pins_until_event exclude each other");
            if (pins_until_event < 0) $fatal(1, "+pins_until_event must be positive");
            if ($test$plusargs("power=") || guess_emf != 0.0)
                $fatal(1, "the tracker runs at a fixed +emf_mv, without +power or +emf_guess_mv");
            if (pins_until_event == 0 && ($test$plusargs("n_reso=") || $test$plusargs("zcd_code=")
                || $test$plusargs("osc_code=") || $test$plusargs("delay_code=")))
                $fatal(1, "+auto takes N and the codes from the tracker, without the pins");
            if (!(fixed_emf > 0.0)) $fatal(1, "+auto needs +emf_mv");
            if ((step_event != 0 || return_event != 0) && !(step_emf > 0.0)) $fatal(1, "a step needs +step_emf_mv");
            if (step_event < 0 || return_event < 0 || (return_event != 0 && return_event <= step_event))
                $fatal(1, "+return_event must follow +step_event");
            power_target = 0.0;
            pin_n = 0;
            pin_zcd = 0;
            pin_osc = 0;
            pin_delay = 0;
            auto_pin = (pins_until_event == 0);
            if (pins_until_event == 0) return;
        end else begin
            auto_pin = 1'b0;
        end

        if (!auto_mode) begin
            if (step_event != 0 || return_event != 0 || step_emf != 0.0) $fatal(1, "EMF steps need +auto");
            // +emf_mv runs one window at that field in place of a target P_IN
            if (fixed_emf > 0.0) begin
                if ($test$plusargs("power=") || guess_emf != 0.0)
                    $fatal(1, "+emf_mv fixes the field, without +power or +emf_guess_mv");
                power_target = 0.0;
            end else if (!$value$plusargs("power=%f", power_target) || !(power_target > 0.0)) begin
                $fatal(1, "no +power=P_IN in W");
            end
        end

        if (!$value$plusargs("n_reso=%d", pin) || pin < 1 || pin > 15) $fatal(1, "+n_reso must be 1 to 15");
        pin_n = pin;
        if (!$value$plusargs("zcd_code=%d", pin)) $fatal(1, "no +zcd_code");
        if (pin < 0 || pin > 15) $fatal(1, "+zcd_code must be 0 to 15");
        pin_zcd = pin;
        if (!$value$plusargs("osc_code=%d", pin)) $fatal(1, "no +osc_code");
        if (pin < 0 || pin > 15) $fatal(1, "+osc_code must be 0 to 15");
        pin_osc = pin;
        if (!$value$plusargs("delay_code=%d", pin) || pin < 0 || pin > 7)
            $fatal(1, "+delay_code must be 0 to 7");
        pin_delay = pin;
    endtask

    // field e = E sin(wt), mean over a step
    function real emf_mean(input real from_ns, input real to_ns);
        real omega, t0, t1;
        omega = 2.0 * PI * FIELD_HZ;
        t0 = 1e-9 * (from_ns - pass_start_ns);
        t1 = 1e-9 * (to_ns - pass_start_ns);
        if (t1 - t0 < 1e-15) return emf_amplitude * $sin(omega * t0);
        return emf_amplitude * ($cos(omega * t0) - $cos(omega * t1)) / (omega * (t1 - t0));
    endfunction

    function real stored_energy();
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
    task advance(input real from_ns, input real to_ns);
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
            record_received += h * emf * current_mid;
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
            record_received += h * emf * current_mid;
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
            record_received += h * emf * current_mid;
            record_delivered += h * vbat * battery_current;
            if (counting) begin
                received += h * emf * current_mid;
                coil_loss += h * coil_resistance * current_mid ** 2;
                switch2_loss += h * rsw2 * battery_current ** 2;
                battery_loss += h * battery_resistance * battery_current ** 2;
                battery_delivered += h * vbat * battery_current;
            end
        end

        // peak detector, latched below -V_L(pk_code) until cleared
        if (peak_clear === 1'b1) below = 1'b0;
        else if (peak_enable === 1'b1 && vc < -peak_level) below = 1'b1;
        if (peak_enable === 1'b1) record_enabled_ns += to_ns - from_ns;
        if (arm_deep === 1'b1 && vc < record_trough) record_trough = vc;

        zero_cross_detector(vc_before, from_ns, to_ns);
    endtask

    // zero-crossing detector
    // zc rises zcd_delay after V_C rises through 0 V, and falls (arms) only below -V_arm.
    task zero_cross_detector(input real vc_before, input real from_ns, input real to_ns);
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

    function real next_event();
        real next;
        next = zc_rise_at;
        if (switch1_open_at < next) next = switch1_open_at;
        if (switch2_close_at < next) next = switch2_close_at;
        if (clock_at < next) next = clock_at;
        if (done_at < next) next = done_at;
        if (timeout_at < next) next = timeout_at;
        if (switch2_open_at < next) next = switch2_open_at;
        if (switch1_close_at < next) next = switch1_close_at;
        if (settle_at < next) next = settle_at;
        if (release_at < next) next = release_at;
        return next;
    endfunction

    // settings and tallies at the start of an event
    task start_record();
        record_start_ns = $realtime;
        record_received_at_start = record_received;
        record_delivered_at_start = record_delivered;
        record_enabled_at_start = record_enabled_ns;
        record_cycles_at_start = record_cycles;
        record_n = n_reso;
        record_zcd = zcd_code;
        record_osc = osc_code;
        record_delay = delay_code;
        record_pk = pk_code;
        record_trough = 0.0;
        record_open_current = 0.0;
        record_vc_at_switch = 0.0;
    endtask

    // energy of the event just ended, as the window's figures count it
    // battery = delivered less what the V_BAT domain draws, net = battery - supply - sequencer
    task finish_record();
        real span, received_here, battery_here, supply_here, net_here;
        int cycles_here;

        span = 1e-9 * ($realtime - record_start_ns);
        received_here = record_received - record_received_at_start;
        cycles_here = record_cycles - record_cycles_at_start;
        battery_here = record_delivered - record_delivered_at_start
                     - (gate_energy_vbat + cycles_here * (ring_energy + detector_energy) + static_vbat * vbat * span);
        supply_here = gate_energy_vdd + (zcd_supply + ring_vdd_static + static_vdd) * vdd * span
                    + PEAK_SUPPLY * vdd * 1e-9 * (record_enabled_ns - record_enabled_at_start);
        net_here = battery_here - supply_here - sequencer_event_energy(n_reso, span);
        record_count++;
        record_received_sum += received_here;
        record_net_sum += net_here;
        if (record_by_done) record_done_count++;
        else record_timeout_count++;
        if (record_count <= RECORD_LIMIT)
            record_lines[record_count - 1] = $sformatf(
                "record event=%0d n_reso=%0d zcd_code=%0d osc_code=%0d delay_code=%0d pk_code=%0d below=%0d reading=%0d timeout=%0d done=%0d periods=%0.4f trough_mv=%0.2f vc_switch_mv=%0.2f open_ua=%0.3f received_pj=%0.4f battery_pj=%0.4f net_pj=%0.4f",
                record_count, record_n, record_zcd, record_osc, record_delay, record_pk, tracker.answer,
                tracker.completed, !record_by_done, record_by_done, span * FIELD_HZ, -1e3 * record_trough, 1e3 * record_vc_at_switch,
                1e6 * record_open_current, 1e12 * received_here, 1e12 * battery_here, 1e12 * net_here);
    endtask

    // the sequencer is zero-delay logic, read one step of 1 ps after its inputs move
    task sequencer_inputs_moved();
        settle_at = $realtime + 0.001;
    endtask

    task handle_events();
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
            record_vc_at_switch = magnitude(vc);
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
            record_cycles++;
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
            record_by_done = done;
            record_open_current = coil_current;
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

            // the event ends here, and the tracker's new N and codes take effect
            if (records) finish_record();
            if (auto_mode && record_count == step_event) emf_amplitude = 1e-3 * step_emf;
            if (auto_mode && record_count == return_event) emf_amplitude = start_emf;
            // let the tracker take over before its codes are read
            if (auto_mode && record_count == pins_until_event) begin
                auto_pin = 1'b1;
                #0;
            end
            take_codes();
            start_record();
            zero_cross_detector(vc_before, now, now);
        end

        if (settle_at <= now + 0.0005) settle_at = NEVER;
    endtask

    // switch into charging and its end, from the sequencer's charge output
    task watch_sequencer();
        real now;
        now = $realtime;
        // the window runs from the end of the first charging to the end of the last, so each
        // event's charging is counted with its own build-up, as the charge benches count it
        if (charge === 1'b1 && charge_seen !== 1'b1) begin
            switch_count++;
            if (counting) begin
                window_events++;
                window_transitions += 2 * n_reso + 4;
            end
            switch1_open_at = now + charge_to_sw2_on_ns - close_delay_ns;
            switch2_close_at = now + charge_to_sw2_on_ns;
        end
        if (charge === 1'b0 && charge_seen === 1'b1) begin
            switch2_open_at = now + done_to_sw2_off_ns;
            if (switch_count == 1) begin
                counting = 1;
                window_start_ns = now;
                stored_at_start = stored_energy();
            end
            if (switch_count == events + 1) begin
                counting = 0;
                window_stop_ns = now;
                window_closed = 1;
            end
        end
        charge_seen = charge;
    endtask

    task run_window();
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
        window_transitions = 0;
        window_closed = 0;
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
        below = 1'b0;
        record_count = 0;
        record_cycles = 0;
        record_received = 0.0;
        record_delivered = 0.0;
        record_enabled_ns = 0.0;
        record_received_sum = 0.0;
        record_net_sum = 0.0;
        record_done_count = 0;
        record_timeout_count = 0;
        record_by_done = 0;

        // let the tracker's outputs follow reset before reading them, without moving time
        #0;
        take_codes();
        start_record();
        previous_ns = $realtime;
        last_switch_ns = pass_start_ns;

        while (!window_closed) begin
            step_ns = (switch1_closed && !switch2_closed && charge !== 1'b1) ? coarse_step_ns : fine_step_ns;
            target_ns = minimum(previous_ns + step_ns, next_event());
            if (target_ns - $realtime >= 0.0005) #(target_ns - $realtime);
            advance(previous_ns, $realtime);
            previous_ns = $realtime;
            handle_events();
            watch_sequencer();
            if (charge === 1'b1 && switch_count > 0) last_switch_ns = $realtime;

            // no switch within 20 periods more than N means no event will come
            if ($realtime - last_switch_ns > 1e9 * (n_reso + 20.0) / FIELD_HZ)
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
    function real first_guess();
        real resistance, tau, x, share;
        resistance = coil_resistance + rsw1;
        tau = 2.0 * inductance / resistance;
        x = pin_n / FIELD_HZ / tau;
        share = 1.0 - (1.0 - $exp(-x)) / x;
        return $sqrt(2.0 * resistance * power_target / share);
    endfunction

    initial begin
        int passes;
        real emf_low, emf_high, power_low, power_high;
        real span, p_in, supply_energy, sequencer_energy, battery_energy, net_energy;
        real conduction, switching, control, vbat_drawn;
        bit calibrated;

        if ($test$plusargs("table")) begin
            print_table();
            $finish;
        end
        read_settings();
        read_parameters();
        if (auto_mode) check_table_codes();

        // EMF calibration, P_IN scales as E^2
        // P_IN steps where the detector's deciding clock edge moves by a period, so a plain
        // rescale can hop across the target. Once passes lie on both sides, the next EMF
        // comes from the log-log secant between the closest of them, kept inside the bracket.
        // +emf_mv runs one window at that field instead, and +emf_guess_mv starts the search there.
        emf_amplitude = (fixed_emf > 0.0) ? 1e-3 * fixed_emf : (guess_emf > 0.0) ? 1e-3 * guess_emf : first_guess();
        start_emf = emf_amplitude;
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

        // the tracker's run is judged from its records alone
        if (auto_mode) begin
            for (int k = 0; k < record_count; k++) $display("%s", record_lines[k]);
            $display("events = %0d", record_count);
            $display("p_in_uw = %.6g", 1e6 * record_received_sum / (1e-9 * (record_start_ns - pass_start_ns)));
            $display("efficiency_pct = %.6g", 100.0 * record_net_sum / record_received_sum);
            $display("windows_ended_by_done = %0d", record_done_count);
            $display("timeouts = %0d", record_timeout_count);
            $finish;
        end

        // energy over the window
        // battery = delivered less what the V_BAT domain draws, net = battery - supply - sequencer
        span = 1e-9 * (window_stop_ns - window_start_ns);
        vbat_drawn = window_events * gate_energy_vbat + cycles * (ring_energy + detector_energy)
                   + static_vbat * vbat * span;
        battery_energy = battery_delivered - vbat_drawn;
        supply_energy = window_events * gate_energy_vdd + (zcd_supply + ring_vdd_static + static_vdd) * vdd * span;
        sequencer_energy = window_transitions * sequencer_transition + sequencer_leakage * span;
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
        if (records)
            for (int k = 0; k < record_count; k++) $display("%s", record_lines[k]);
        $finish;
    end

endmodule
