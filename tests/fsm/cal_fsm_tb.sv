// Self-checking testbench of cal_fsm around the real-number model of the analog blocks.
`timescale 1ns / 1ps

module cal_fsm_tb;

    localparam int CORNERS = 3;
    localparam int RESET_PERIODS = 3;        // rst_n low, in cal_clk periods
    localparam int DONE_CLOCK = 23;          // cal_clk edge after release that sets cal_done
    localparam int CAL_LIMIT_CYCLES = 200;   // LO cycles from release to the last code edge
    localparam int HOLD_PERIODS = 8;         // watched after cal_done
    localparam int WAIT_PERIODS = 40;        // cal_clk edges before giving up on cal_done
    localparam int SEEDS = 8;
    localparam real RELEASE_AT = 0.4;        // rst_n edges, in LO periods after an LO edge

    string corner_names [CORNERS] = '{"tt", "ss_cold", "ff_hot"};
    real   band_mhz [3] = '{860.0, 910.0, 960.0};
    real   offset_steps_ps [3] = '{0.0, -3.0, 3.0};
    real   skew_fractions [4] = '{0.0, 0.15, 0.55, 0.8};

    logic       lo = 1'b0;
    logic       cal_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       guard_enable = 1'b1;
    logic       pd_early, pd_guard;
    logic [8:0] code;
    logic       half, cal_done;

    phasetree_model m (.lo, .code, .half, .pd_early, .pd_guard);

    cal_fsm dut (
        .cal_clk,
        .rst_n,
        .pd_early,
        .pd_guard (pd_guard & guard_enable),
        .code,
        .half,
        .cal_done
    );

    // CLOCKS
    // cal_clk divides the LO by eight, its rising edge clock_lag LO cycles and
    // clock_skew_ns after the divider's count 0.
    real period_ns = 1.0;
    int  clock_lag = 0;
    real clock_skew_ns = 0.0;
    int  lo_count = 0;

    always #(period_ns / 2.0) lo = ~lo;

    always @(posedge lo) begin
        lo_count = (lo_count + 1) % 8;
        if (lo_count == clock_lag) cal_clk <= #(clock_skew_ns) 1'b1;
        if (lo_count == (clock_lag + 4) % 8) cal_clk <= #(clock_skew_ns) 1'b0;
    end

    // OUTPUT WATCH
    logic watching = 1'b0;
    logic done_seen = 1'b0;
    real  last_change_ns;
    int   changes_after_done;

    always @(code, half, cal_done) begin
        if (watching) last_change_ns = $realtime;
        if (done_seen) changes_after_done++;
    end

    // RESULTS
    int    failures = 0;
    int    case_count = 0;
    string case_label;
    int    sweep_file = 0;
    string cases_dir;

    task automatic fail(input string check, input string detail);
        failures++;
        $display("fail %s: %s: %s", check, case_label, detail);
    endtask

    function automatic string corner_file(input string corner);
        return {cases_dir, "/model_", corner, ".txt"};
    endfunction

    function automatic real final_code(input logic [8:0] trim_code, input logic trim_half);
        return trim_code + 0.5 * trim_half;
    endfunction

    function automatic real settled_v(input logic [8:0] trim_code, input logic trim_half);
        return m.level_v(trim_code + (trim_half ? m.dac_half_lsb : 0.0));
    endfunction

    // Largest |step - 22.5 deg| over the sixteen steps, with its sign.
    function automatic real worst_step_deg(input real v, input real period_ps);
        real worst, error;
        worst = 0.0;
        for (int index = 0; index < 16; index++) begin
            error = m.step_deg(index, v, period_ps) - 22.5;
            if ($abs(error) > $abs(worst)) worst = error;
        end
        return worst;
    endfunction

    // SEARCH ON THE MODEL'S OWN FUNCTIONS
    // The same MSB-first search with vctrl settled at every trial.
    function automatic int searched_code(input real period_ps, input logic guarded);
        int kept, trial;
        real v;
        logic early, guard;
        kept = 0;
        for (int bit_index = 8; bit_index >= 0; bit_index--) begin
            trial = kept | (1 << bit_index);
            v = m.level_v(trial);
            early = m.wrap(m.replica_ps(v), period_ps) < period_ps / 2.0;
            guard = m.wrap(m.guard_ps(v), period_ps) > period_ps / 2.0;
            if (early && !(guarded && guard)) kept = trial;
        end
        return kept;
    endfunction

    // Whole LO periods by which the replica misses half a period, for a lock within one LSB of
    // its threshold. Zero is the right lock, and -1 marks a code that is not at a threshold.
    function automatic int lock_wraps(input real trim_code, input real period_ps);
        real replica, lsb_ps, miss;
        int wraps;
        replica = m.replica_ps(m.level_v(trim_code));
        lsb_ps = $abs(m.replica_ps(m.level_v(trim_code + 1.0)) - replica);
        wraps = $rtoi($floor((replica - period_ps / 2.0) / period_ps + 0.5));
        miss = replica - period_ps / 2.0 - wraps * period_ps;
        return ($abs(miss) <= lsb_ps) ? wraps : -1;
    endfunction

    // ONE CALIBRATION
    // Reset for three cal_clk periods, release between cal_clk edges, then watch the search
    // to cal_done and for HOLD_PERIODS after it.
    logic in_reset = 1'b0;
    int   reset_changes;
    real  result_code;
    real  result_ideal;
    real  result_cycles;

    always @(code, half, cal_done)
        if (in_reset) reset_changes++;

    task automatic calibrate(input string prefix, input real f_mhz, input real offset_ps, input real noise_ps,
                             input int seed, input int lag, input real skew_fraction,
                             input logic guarded, input real tolerance_lsb, input logic check_lock);
        real release_ns, period_ps;
        int done_clock, half_clock;
        logic [8:0] done_code;
        logic done_half;

        case_count++;
        $sformat(case_label, "%0s%0s%.1f MHz, offset %.2f ps, noise %.2f ps, seed %0d, cal_clk at %0d + %.2f LO",
                 guarded ? "" : "guard off, ", prefix, f_mhz, offset_ps, noise_ps, seed, lag, skew_fraction);

        // Reset
        @(posedge lo);
        #(RELEASE_AT * period_ns) rst_n = 1'b0;
        #0.001;
        if (code !== 9'd256 || half !== 1'b0 || cal_done !== 1'b0)
            fail("reset", $sformatf("code %b half %b cal_done %b on reset", code, half, cal_done));
        reset_changes = 0;
        in_reset = 1'b1;

        period_ns = 1000.0 / f_mhz;
        period_ps = 1000.0 * period_ns;
        m.period_ns = period_ns;
        m.pd_offset_ps = offset_ps;
        m.pd_noise_ps = noise_ps;
        m.seed = seed;
        guard_enable = guarded;
        clock_lag = lag;
        clock_skew_ns = skew_fraction * period_ns;

        repeat (8 * RESET_PERIODS) @(posedge lo);
        #(RELEASE_AT * period_ns);
        in_reset = 1'b0;
        if (reset_changes != 0 || code !== 9'd256 || half !== 1'b0 || cal_done !== 1'b0)
            fail("reset", $sformatf("%0d output changes while rst_n was low, code %0d half %b cal_done %b at release",
                                    reset_changes, code, half, cal_done));
        rst_n = 1'b1;
        release_ns = $realtime;
        last_change_ns = release_ns;
        changes_after_done = 0;
        watching = 1'b1;

        // Search
        done_clock = 0;
        half_clock = 0;
        for (int clock = 1; clock <= WAIT_PERIODS; clock++) begin
            @(posedge cal_clk);
            #0.001;
            if (half === 1'b1 && half_clock == 0) half_clock = clock;
            if (cal_done === 1'b1 && done_clock == 0) begin
                done_clock = clock;
                done_code = code;
                done_half = half;
                done_seen = 1'b1;
                break;
            end
        end
        repeat (HOLD_PERIODS) @(posedge cal_clk);
        #0.001;
        watching = 1'b0;
        done_seen = 1'b0;

        // Checks
        result_ideal = m.ideal_code(period_ps);
        result_cycles = (last_change_ns - release_ns) / period_ns;
        if (done_clock == 0) begin
            result_code = -1.0;
            fail("done_edge", $sformatf("no cal_done within %0d cal_clk periods", WAIT_PERIODS));
            fail("cal_time", "no final code");
            if (check_lock) fail("lock", "no final code");
            return;
        end
        result_code = final_code(done_code, done_half);

        if (done_clock != DONE_CLOCK || half_clock != DONE_CLOCK)
            fail("done_edge", $sformatf("cal_done at clock %0d and half at %0d, not %0d", done_clock, half_clock, DONE_CLOCK));
        if (changes_after_done != 0 || code !== done_code || half !== done_half || cal_done !== 1'b1)
            fail("hold", $sformatf("%0d output changes in %0d periods after cal_done", changes_after_done, HOLD_PERIODS));
        if (result_cycles > CAL_LIMIT_CYCLES)
            fail("cal_time", $sformatf("last code edge %.1f LO cycles after release", result_cycles));
        if (check_lock && !($abs(result_code - result_ideal) <= tolerance_lsb))
            fail("lock", $sformatf("final code %.1f against %.3f, more than %.1f LSB", result_code, result_ideal, tolerance_lsb));
    endtask

    // The file's own offset and noise are kept, since the cases overwrite them.
    task automatic load_corner(input string corner, output real offset_ps, output real noise_ps);
        m.load(corner_file(corner));
        offset_ps = m.pd_offset_ps;
        noise_ps = m.pd_noise_ps;
    endtask

    // GUARD CASES
    // Where the search on the model's functions ends on a false lock without the guard, the FSM
    // with the guard forced off must end on it too, and lock with the guard.
    int guard_cases = 0;

    task automatic guard_case(input string prefix, input real f_mhz, input real offset_ps, input int lag,
                              input logic required);
        real period_ps;
        int wraps;
        period_ps = 1.0e6 / f_mhz;
        m.pd_offset_ps = offset_ps;
        if ($abs(searched_code(period_ps, 1'b0) + 0.5 - m.ideal_code(period_ps)) <= 1.0) begin
            if (required) begin
                case_label = $sformatf("%0s%.1f MHz", prefix, f_mhz);
                fail("guard_case", "without the guard the search would still end on the lock");
            end
            return;
        end
        guard_cases++;

        calibrate(prefix, f_mhz, offset_ps, 0.0, 1, lag, skew_fractions[lag % 4], 1'b0, 0.5, 1'b0);
        wraps = (result_code < 0.0) ? -1 : lock_wraps(result_code, period_ps);
        if (wraps < 1)
            fail("guard_off", $sformatf("final code %.1f against %.3f is not a false lock", result_code, result_ideal));
        calibrate(prefix, f_mhz, offset_ps, 0.0, 1, (lag + 4) % 8, skew_fractions[lag % 4], 1'b1, 0.5, 1'b1);
    endtask

    // CHECKED CASES
    task automatic run_checks();
        real offset, noise, period_ps, target, low_ps, high_ps, middle_ps;
        int phase;

        // Every corner over the band and the offset, decisions clean
        phase = 0;
        for (int corner = 0; corner < CORNERS; corner++) begin
            load_corner(corner_names[corner], offset, noise);
            for (int step = 0; step <= 10; step++)
                foreach (offset_steps_ps[k]) begin
                    calibrate({corner_names[corner], ", "}, 860.0 + 10.0 * step, offset + offset_steps_ps[k], 0.0, 1,
                              phase % 8, skew_fractions[(phase / 8) % 4], 1'b1, 0.5, 1'b1);
                    phase++;
                end
        end

        // Random decisions near the lock
        // The LO period is moved until the lock falls on a whole code, so that one trial of the
        // search sits inside the detector's noise whatever the parameters.
        for (int corner = 0; corner < CORNERS; corner++) begin
            load_corner(corner_names[corner], offset, noise);
            foreach (band_mhz[k]) begin
                period_ps = 1.0e6 / band_mhz[k];
                target = m.ideal_code(period_ps);
                target = (k == 0) ? $floor(target) : (k == 2) ? $ceil(target) : $floor(target + 0.5);
                low_ps = period_ps - 50.0;
                high_ps = period_ps + 50.0;
                repeat (50) begin
                    middle_ps = (low_ps + high_ps) / 2.0;
                    if (m.ideal_code(middle_ps) < target) low_ps = middle_ps;
                    else high_ps = middle_ps;
                end
                for (int seed = 1; seed <= SEEDS; seed++)
                    calibrate({corner_names[corner], ", lock on a whole code, "}, 1.0e6 / middle_ps, offset, noise,
                              seed, seed % 8, skew_fractions[seed % 4], 1'b1, 1.0, 1'b1);
            end
        end

        // Guard
        // Each corner is searched for a false lock at the band edges and centre, and a plant
        // whose step at mid-scale exceeds T/8 over the whole band must show one.
        for (int corner = 0; corner < CORNERS; corner++) begin
            load_corner(corner_names[corner], offset, noise);
            foreach (band_mhz[k]) guard_case({corner_names[corner], ", "}, band_mhz[k], offset, k, 1'b0);
        end
        m.load({cases_dir, "/model_guard_wide.txt"});
        foreach (band_mhz[k]) guard_case("guard plant, ", band_mhz[k], m.pd_offset_ps, k, 1'b1);
    endtask

    // SWEEPS
    // One line a case: sweep, corner, f_LO, offset, code, half, ideal, error, worst step, LO cycles.
    task automatic write_row(input string sweep, input string corner, input real f_mhz, input real offset_ps);
        if (result_code < 0.0)
            $fdisplay(sweep_file, "%0s %0s %.1f %.2f - - %.3f - - -", sweep, corner, f_mhz, offset_ps, result_ideal);
        else
            $fdisplay(sweep_file, "%0s %0s %.1f %.2f %0d %0d %.3f %.3f %.3f %.1f", sweep, corner, f_mhz, offset_ps,
                      code, half, result_ideal, result_code - result_ideal,
                      worst_step_deg(settled_v(code, half), 1.0e6 / f_mhz), result_cycles);
    endtask

    task automatic run_sweeps();
        real offset, noise;
        int phase;
        phase = 0;
        for (int corner = 0; corner < CORNERS; corner++) begin
            load_corner(corner_names[corner], offset, noise);
            for (int f_mhz = 860; f_mhz <= 960; f_mhz++) begin
                calibrate({corner_names[corner], ", "}, f_mhz, offset, 0.0, 1, phase % 8,
                          skew_fractions[(phase / 8) % 4], 1'b1, 0.5, 1'b1);
                write_row("band", corner_names[corner], f_mhz, offset);
                phase++;
            end
            foreach (band_mhz[k]) begin
                if (k == 1) continue;
                for (int offset_ps = -5; offset_ps <= 5; offset_ps++) begin
                    calibrate({corner_names[corner], ", "}, band_mhz[k], offset_ps, 0.0, 1, phase % 8,
                              skew_fractions[(phase / 8) % 4], 1'b1, 0.5, 1'b1);
                    write_row("offset", corner_names[corner], band_mhz[k], offset_ps);
                    phase++;
                end
            end
        end
    endtask

    // MAIN
    string sweep_path;
    initial begin
        if (!$value$plusargs("cases=%s", cases_dir)) cases_dir = "tests/cases";
        m.load(corner_file(corner_names[0]));
        m.period_ns = period_ns;
        m.seed = 1;
        #1;

        if ($value$plusargs("sweep=%s", sweep_path)) begin
            sweep_file = $fopen(sweep_path, "w");
            if (sweep_file == 0) $fatal(1, "cannot write %0s", sweep_path);
            run_sweeps();
            $fclose(sweep_file);
        end else begin
            run_checks();
        end

        $display("%0d cases run, %0d false locks shown with the guard off", case_count, guard_cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
