// ============================================================================
// tb_fusvern_ctrl.sv  self-checking controller testbench
// ============================================================================

`timescale 1ns/1ps

module tb_fusvern_ctrl;

    // ------------------------------------------------------------------------
    // Timing of the analog side model
    // ------------------------------------------------------------------------

    localparam real TICK_HALF_NS   = 2.5;     // 200 MHz tick
    localparam real UP_END_NS      = 1.3;     // end of the up pulse after the edge
    localparam real COMPARE_NS     = 3.0;     // comparator settles after the edge
    localparam real LSB_PS         = 25.0;
    localparam int  WAIT_LIMIT     = 600;     // ticks allowed for any awaited event
    localparam int  RANDOM_RUNS    = 200;
    localparam int  RANDOM_TICKS   = 420;     // longest random run, past an overflow
    localparam int  SHOWN_LIMIT    = 20;      // mismatch lines printed

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------

    logic       tick = 1'b0;
    logic       rst_n = 1'b0;
    logic       arm = 1'b0;
    logic       ended;
    logic       cmp;
    logic       stepping;
    logic [7:0] offset = 8'd0;
    logic       pre;
    logic       ready;
    logic       pulse_en;
    logic [7:0] raw;
    logic [8:0] code;
    logic       done;
    logic       overflow;
    logic       timeout;

    fusvern_ctrl dut (
        .tick     (tick),
        .rst_n    (rst_n),
        .arm      (arm),
        .ended    (ended),
        .cmp      (cmp),
        .stepping (stepping),
        .offset   (offset),
        .pre      (pre),
        .ready    (ready),
        .pulse_en (pulse_en),
        .raw      (raw),
        .code     (code),
        .done     (done),
        .overflow (overflow),
        .timeout  (timeout)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    logic       ref_pre;
    logic       ref_ready;
    logic       ref_pulse_en;
    logic [7:0] ref_raw;
    logic [8:0] ref_code;
    logic       ref_done;
    logic       ref_overflow;
    logic       ref_timeout;

    fusvern_ctrl_ref reference (
        .tick     (tick),
        .rst_n    (rst_n),
        .arm      (arm),
        .ended    (ended),
        .cmp      (cmp),
        .stepping (stepping),
        .offset   (offset),
        .pre      (ref_pre),
        .ready    (ref_ready),
        .pulse_en (ref_pulse_en),
        .raw      (ref_raw),
        .code     (ref_code),
        .done     (ref_done),
        .overflow (ref_overflow),
        .timeout  (ref_timeout)
    );

    always #(TICK_HALF_NS) tick = ~tick;

    // ------------------------------------------------------------------------
    // Input source: analog side model or random drive
    // ------------------------------------------------------------------------

    logic random_mode     = 1'b0;
    logic random_ended    = 1'b0;
    logic random_cmp      = 1'b0;
    logic random_stepping = 1'b0;
    logic model_cmp       = 1'b0;
    logic model_stepping  = 1'b0;
    logic closed          = 1'b0;

    assign ended    = random_mode ? random_ended    : closed;
    assign cmp      = random_mode ? random_cmp      : model_cmp;
    assign stepping = random_mode ? random_stepping : model_stepping;

    // ------------------------------------------------------------------------
    // Interval gate model (normal mode)
    // ------------------------------------------------------------------------

    // The arm follows ready, an edge on stop while armed closes the interval,
    // and charge is the time between an accepted start and the close.
    logic start = 1'b0;
    logic stop = 1'b0;
    logic opened = 1'b0;
    logic charge;
    real  charge_rise_ns = 0.0;
    real  charge_ps = 0.0;
    int   charge_pulses = 0;

    assign charge = opened & ~closed;

    always @(posedge start)
        if (ready && !closed && !pre && rst_n && !timeout)
            opened <= 1'b1;

    always @(posedge stop)
        if (ready && !closed && !pre && rst_n)
            closed <= 1'b1;

    always @(posedge pre or negedge rst_n or posedge timeout) begin
        opened <= 1'b0;
        if (pre || !rst_n)
            closed <= 1'b0;
    end

    always @(posedge charge) begin
        charge_rise_ns = $realtime;
        charge_pulses  = charge_pulses + 1;
    end

    // A charge pulse cut by the timeout raises pre at the same tick, and
    // precharge holds both capacitors, so that pulse leaves no charge.
    always @(negedge charge)
        if (!pre)
            charge_ps = charge_ps + 1000.0 * ($realtime - charge_rise_ns);

    // ------------------------------------------------------------------------
    // Pulse generator and comparator model
    // ------------------------------------------------------------------------

    real  enable_delay_ns = 0.6;    // controller output to pulse generator
    logic enable_seen = 1'b0;
    int   steps_done = 0;
    logic glitch = 1'b0;

    always @(pulse_en)
        enable_seen <= #(enable_delay_ns) pulse_en;

    // The step of an edge is done when stepping is high at that edge, and the
    // retimed enable only changes at the end of the up pulse.
    logic step_now = 1'b0;

    always @(posedge tick) begin
        step_now = model_stepping;
        #(UP_END_NS);
        if (pre)
            steps_done = 0;
        else if (step_now)
            steps_done = steps_done + 1;
        model_stepping = enable_seen;
        #(COMPARE_NS - UP_END_NS);
        model_cmp = (steps_done * LSB_PS >= charge_ps) || glitch;
    end

    // Precharge holds both capacitors at the precharge level.
    always @(posedge pre) begin
        charge_ps  = 0.0;
        steps_done = 0;
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int  failures = 0;
    int  checks = 0;
    real arm_rise_ns = 0.0;
    real precharge_ns = 0.0;
    logic pre_at_arm = 1'b0;
    real ready_rise_ns = 0.0;
    real ended_rise_ns = 0.0;
    real pulse_en_rise_ns = 0.0;
    real timeout_rise_ns = 0.0;
    int  pre_count = 0;

    always @(posedge pre) begin
        pre_count   = pre_count + 1;
    end
    always @(posedge arm) begin
        arm_rise_ns = $realtime;
        pre_at_arm  = pre;
    end
    always @(negedge pre)      precharge_ns     = $realtime - arm_rise_ns;
    always @(posedge ready)    ready_rise_ns    = $realtime;
    always @(posedge ended)    ended_rise_ns    = $realtime;
    always @(posedge pulse_en) pulse_en_rise_ns = $realtime;
    always @(posedge timeout)  timeout_rise_ns  = $realtime;

    // ------------------------------------------------------------------------
    // Every output against the reference model
    // ------------------------------------------------------------------------

    // Compared half a tick after each edge, once reset has first been released,
    // because both sides are unknown before their first reset edge.
    logic compared = 1'b0;
    int   mismatches = 0;

    always @(posedge rst_n) compared = 1'b1;

    task automatic compare_output(input string name, input logic [8:0] seen,
                                  input logic [8:0] expected);
        if (seen !== expected) begin
            failures   = failures + 1;
            mismatches = mismatches + 1;
            if (mismatches <= SHOWN_LIMIT)
                $display("FAIL reference at %0.1f ns: %s %0h, model %0h",
                         $realtime, name, seen, expected);
        end
    endtask

    int ticks_compared = 0;

    always @(negedge tick)
        if (compared) begin
            ticks_compared++;
            compare_output("pre",      pre,      ref_pre);
            compare_output("ready",    ready,    ref_ready);
            compare_output("pulse_en", pulse_en, ref_pulse_en);
            compare_output("raw",      raw,      ref_raw);
            compare_output("code",     code,     ref_code);
            compare_output("done",     done,     ref_done);
            compare_output("overflow", overflow, ref_overflow);
            compare_output("timeout",  timeout,  ref_timeout);
        end

    task automatic check(input string name, input logic condition, input string detail);
        checks = checks + 1;
        if (!condition) begin
            failures = failures + 1;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    function automatic int expected_raw(input real interval_ns);
        int steps;
        steps = $rtoi($ceil(interval_ns * 1000.0 / LSB_PS - 1.0e-6));
        if (steps < 0)
            steps = 0;
        return (steps > 240) ? 240 : steps;
    endfunction

    function automatic logic [8:0] expected_code(input int raw_value, input logic [7:0] stored);
        int difference;
        difference = raw_value - $signed(stored);
        if (difference > 255)
            difference = 255;
        if (difference < -256)
            difference = -256;
        return difference[8:0];
    endfunction

    // ------------------------------------------------------------------------
    // Sequence helpers
    // ------------------------------------------------------------------------

    task automatic wait_ticks(input int count);
        repeat (count) @(posedge tick);
    endtask

    task automatic wait_for_ready(input string name);
        int waited = 0;
        while (!ready && waited < WAIT_LIMIT) begin
            @(posedge tick);
            waited++;
        end
        check(name, ready, "ready never rose");
    endtask

    task automatic wait_for_finish(input string name);
        int waited = 0;
        while (!done && !timeout && waited < WAIT_LIMIT) begin
            @(posedge tick);
            waited++;
        end
        check(name, done || timeout, "neither done nor timeout");
        #1;
    endtask

    task automatic pulse_arm();
        #(1.7);
        arm = 1'b1;
        #(20.0);
        arm = 1'b0;
    endtask

    task automatic edge_start();
        start = 1'b1;
        #(1.0);
        start = 1'b0;
    endtask

    task automatic edge_stop();
        stop = 1'b1;
        #(1.0);
        stop = 1'b0;
    endtask

    // Start and stop rising edges interval_ns apart, the start lead_ns after ready.
    task automatic interval(input real lead_ns, input real interval_ns);
        #(lead_ns);
        fork
            begin
                start = 1'b1;
                #(interval_ns + 0.5);
                start = 1'b0;
            end
            begin
                #(interval_ns);
                stop = 1'b1;
                #(0.5);
                stop = 1'b0;
            end
        join
    endtask

    task automatic check_result(input string name, input int raw_expected,
                                input logic overflow_expected);
        string detail;
        detail = $sformatf("raw %0d code %0d done %b overflow %b timeout %b, expected raw %0d code %0d overflow %b",
                           raw, $signed(code), done, overflow, timeout, raw_expected,
                           $signed(expected_code(raw_expected, offset)), overflow_expected);
        check(name, done === 1'b1 && timeout === 1'b0, detail);
        check(name, raw === raw_expected[7:0], detail);
        check(name, code === expected_code(raw_expected, offset), detail);
        check(name, overflow === overflow_expected, detail);
        check(name, ready === 1'b0 && pulse_en === 1'b0, "ready or pulse_en still high after done");
    endtask

    // One whole conversion in normal mode.
    task automatic convert(input string name, input real interval_ns, input real lead_ns,
                           input logic [7:0] stored);
        int raw_expected;
        offset = stored;
        raw_expected = expected_raw(interval_ns);
        pulse_arm();
        wait_for_ready(name);
        interval(lead_ns, interval_ns);
        wait_for_finish(name);
        check_result(name, raw_expected, raw_expected >= 240);
    endtask

    // ------------------------------------------------------------------------
    // Random drive of the controller inputs
    // ------------------------------------------------------------------------

    int drive_seed = 20261223;
    int random_done = 0;
    int random_overflows = 0;
    int random_timeouts = 0;
    int random_rearms = 0;
    int random_resets = 0;

    function automatic int draw(input int low, input int high);
        return low + $unsigned($random(drive_seed)) % (high - low + 1);
    endfunction

    // One arming with random stepping, comparator, offset, end of interval
    // and arm timing, cut short now and then by a new arm or a reset. Inputs change
    // 1.3 ns after an edge, clear of both tick edges.
    task automatic random_run();
        int  arm_ticks;
        int  ended_tick;
        int  crossing_tick;
        int  noise_percent;
        int  stepping_percent;
        int  offset_percent;
        int  cut_tick;
        int  tail_ticks;
        bit  cut_by_reset;

        arm_ticks        = (draw(0, 4) == 0) ? RANDOM_TICKS : draw(1, 6);
        ended_tick       = draw(0, 160);
        crossing_tick    = (draw(0, 5) == 0) ? RANDOM_TICKS : ended_tick + draw(0, 260);
        noise_percent    = (draw(0, 2) == 0) ? 0 : draw(1, 45);
        stepping_percent = draw(50, 100);
        offset_percent   = (draw(0, 3) == 0) ? draw(1, 20) : 0;
        cut_tick         = (draw(0, 6) == 0) ? draw(3, 250) : RANDOM_TICKS;
        cut_by_reset     = draw(0, 2) == 0;
        tail_ticks       = -1;

        @(posedge tick);
        #(1.3);
        arm             = 1'b0;
        random_ended    = 1'b0;
        random_cmp      = 1'b0;
        random_stepping = 1'b0;
        repeat (draw(1, 3)) @(posedge tick);
        #(1.3);
        offset = 8'(draw(0, 255));
        arm    = 1'b1;

        for (int waited = 1; waited <= RANDOM_TICKS; waited++) begin
            @(posedge tick);
            #(1.3);
            if (waited == arm_ticks)
                arm = 1'b0;
            if (waited == ended_tick)
                random_ended = 1'b1;
            random_stepping = draw(1, 100) <= stepping_percent;
            random_cmp      = (waited >= crossing_tick) ? draw(1, 100) <= 95
                                                        : draw(1, 100) <= noise_percent;
            if (draw(1, 100) <= offset_percent)
                offset = 8'(draw(0, 255));

            if (waited == cut_tick) begin
                if (cut_by_reset) begin
                    rst_n = 1'b0;
                    repeat (draw(1, 3)) @(posedge tick);
                    #(1.3);
                    rst_n = 1'b1;
                    random_resets++;
                end else
                    random_rearms++;
                return;
            end

            if (tail_ticks < 0 && (done === 1'b1 || timeout === 1'b1)) begin
                if (overflow === 1'b1)
                    random_overflows++;
                else if (done === 1'b1)
                    random_done++;
                else
                    random_timeouts++;
                tail_ticks = draw(0, 12);
            end
            if (tail_ticks == 0)
                return;
            if (tail_ticks > 0)
                tail_ticks--;
        end
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin : cases
        int seed;
        int pulses_before;
        int pair_count;
        logic [8:0] held_code;
        logic [7:0] held_raw;
        logic       steady;
        logic       raw_loaded;
        logic       done_seen;

        seed = 20261221;
        #(12.3);
        rst_n = 1'b1;
        wait_ticks(4);

        // Normal conversions
        convert("normal_1ns", 1.0125, 7.3, 8'd0);
        check("precharge_width", precharge_ns > 49.9 && precharge_ns < 55.1,
              $sformatf("pre fell %0.2f ns after arm, expected 50 to 55 ns", precharge_ns));
        check("precharge_ready", pre_at_arm === 1'b1 && ready_rise_ns - arm_rise_ns == precharge_ns,
              $sformatf("pre %b at arm and fell %0.2f ns after it, ready rose %0.2f ns after it",
                        pre_at_arm, precharge_ns, ready_rise_ns - arm_rise_ns));
        check("pulse_en_sync", pulse_en_rise_ns - ended_rise_ns > 5.0 &&
                               pulse_en_rise_ns - ended_rise_ns <= 15.0,
              $sformatf("pulse_en %0.2f ns after ended", pulse_en_rise_ns - ended_rise_ns));
        convert("normal_3ns", 3.0125, 22.9, 8'd12);
        convert("normal_4ns", 4.0125, 3.1, 8'hf6);
        convert("normal_short", 0.0125, 11.0, 8'd5);

        // Code held until the next arm
        held_code = code;
        held_raw  = raw;
        steady    = 1'b1;
        repeat (50) begin
            @(posedge tick);
            if (code !== held_code || raw !== held_raw || done !== 1'b1)
                steady = 1'b0;
        end
        check("code_held", steady, "code, raw or done changed before the next arm");

        // Two-tick enable latency
        enable_delay_ns = 1.8;
        convert("latency_2_ticks", 2.2375, 5.0, 8'd3);
        enable_delay_ns = 0.6;

        // Random intervals, fixed seed
        // Whole picoseconds clear of the 25 ps boundaries, so delay rounding
        // cannot move a crossing.
        for (int trial = 0; trial < 40; trial++) begin
            real interval_ns;
            real lead_ns;
            logic [7:0] stored;
            interval_ns = (($unsigned($random(seed)) % 239) * 25 + 2
                           + $unsigned($random(seed)) % 21) / 1000.0;
            lead_ns = 2.0 + ($unsigned($random(seed)) % 3000) / 100.0;
            stored = $unsigned($random(seed)) % 256;
            enable_delay_ns = (trial % 2 == 0) ? 0.6 : 1.8;
            convert($sformatf("random_%0d", trial), interval_ns, lead_ns, stored);
        end
        enable_delay_ns = 0.6;

        // Glitch filter: lone high samples below the crossing
        offset = 8'd0;
        pulse_arm();
        wait_for_ready("glitch_single");
        fork
            interval(4.0, 2.0125);
            begin
                wait (steps_done == 20);
                @(posedge tick);
                #(COMPARE_NS + 0.1);
                glitch = 1'b1;
                @(posedge tick);
                #(COMPARE_NS + 0.1);
                glitch = 1'b0;
                wait (steps_done == 40);
                @(posedge tick);
                #(COMPARE_NS + 0.1);
                glitch = 1'b1;
                @(posedge tick);
                #(COMPARE_NS + 0.1);
                glitch = 1'b0;
                @(posedge tick);
                #(COMPARE_NS + 0.1);
                glitch = 1'b1;
                @(posedge tick);
                #(COMPARE_NS + 0.1);
                glitch = 1'b0;
            end
        join
        wait_for_finish("glitch_single");
        check_result("glitch_single", 81, 1'b0);

        // Two successive high samples stop the count at the first of them
        pulse_arm();
        wait_for_ready("glitch_pair");
        fork
            interval(4.0, 2.0125);
            begin
                wait (steps_done == 30);
                @(posedge tick);
                #(COMPARE_NS + 0.1);
                glitch = 1'b1;
                @(posedge tick);
                @(posedge tick);
                pair_count = steps_done;
                #(COMPARE_NS + 0.1);
                glitch = 1'b0;
            end
        join
        wait_for_finish("glitch_pair");
        check_result("glitch_pair", pair_count, 1'b0);

        // Overflow and its boundary
        convert("below_overflow", 5.9625, 4.0, 8'd0);
        convert("overflow", 7.0, 4.0, 8'd0);
        convert("overflow_long", 12.0, 4.0, 8'd17);

        // Code saturation
        convert("saturate_high_overflow", 7.0, 4.0, 8'h80);
        convert("saturate_high", 4.0125, 4.0, 8'h9c);
        convert("no_wrap_low", 0.0, 4.0, 8'h7f);

        // Timeout with no interval
        offset = 8'd0;
        pulse_arm();
        wait_for_ready("timeout_idle");
        wait_for_finish("timeout_idle");
        check("timeout_idle", timeout === 1'b1 && done === 1'b0,
              $sformatf("timeout %b done %b", timeout, done));
        check("timeout_idle", ready === 1'b0 && pulse_en === 1'b0, "ready or pulse_en high after timeout");
        check("timeout_ticks", timeout_rise_ns - ready_rise_ns > 639.9 &&
                               timeout_rise_ns - ready_rise_ns < 640.1,
              $sformatf("timeout %0.2f ns after ready, expected 640 ns",
                        timeout_rise_ns - ready_rise_ns));
        wait_ticks(100);
        check("timeout_held", timeout === 1'b1 && pre === 1'b1 && ready === 1'b0,
              "timeout dropped, precharge released or a sequence started before the next arm");
        convert("after_timeout", 1.5125, 4.0, 8'd0);
        check("timeout_cleared", timeout === 1'b0, "timeout still high after a new arm");

        // Stop before start: the interval ends with no charge
        pulses_before = charge_pulses;
        offset = 8'd9;
        pulse_arm();
        wait_for_ready("stop_before_start");
        #(6.0);
        edge_stop();
        #(3.0);
        edge_start();
        wait_for_finish("stop_before_start");
        check_result("stop_before_start", 0, 1'b0);
        check("stop_before_start", charge_pulses == pulses_before,
              "charge rose after an early stop");

        // Lost stop: charge is cleared by the timeout
        offset = 8'd0;
        pulse_arm();
        wait_for_ready("lost_stop");
        #(5.0);
        edge_start();
        wait_for_finish("lost_stop");
        check("lost_stop", timeout === 1'b1 && done === 1'b0,
              $sformatf("timeout %b done %b", timeout, done));
        #(2.0);
        check("lost_stop", charge === 1'b0, "charge still high after the timeout");
        convert("after_lost_stop", 2.5125, 4.0, 8'd0);

        // Second start and stop during the count are ignored
        pulses_before = charge_pulses;
        offset = 8'd4;
        pulse_arm();
        wait_for_ready("second_start");
        interval(3.0, 1.5125);
        wait (pulse_en === 1'b1);
        wait_ticks(10);
        interval(0.0, 3.0);
        wait_for_finish("second_start");
        check_result("second_start", 61, 1'b0);
        check("second_start", charge_pulses == pulses_before + 1,
              $sformatf("%0d charge pulses after one arming", charge_pulses - pulses_before));

        // Reset in mid-conversion
        offset = 8'd0;
        pulse_arm();
        wait_for_ready("reset_midway");
        interval(3.0, 3.5125);
        wait (pulse_en === 1'b1);
        wait_ticks(37);
        #(1.3);
        rst_n = 1'b0;
        #(0.5);
        check("reset_midway", pre === 1'b1 && {ready, pulse_en, raw, code, done, overflow, timeout} === '0,
              "outputs not cleared and precharge not held by rst_n");
        #(9.0);
        rst_n = 1'b1;
        wait_ticks(40);
        check("reset_midway", pre === 1'b1 && {ready, pulse_en, done, timeout} === '0,
              "controller active after reset without an arm");
        convert("after_reset", 1.7625, 4.0, 8'd0);

        // Reset in mid-precharge
        #(1.0);
        arm = 1'b1;
        wait (ready === 1'b0);
        wait_ticks(6);
        #(0.9);
        rst_n = 1'b0;
        #(0.5);
        check("reset_precharge", pre === 1'b1 && ready === 1'b0, "rst_n did not return the controller to idle");
        arm = 1'b0;
        #(7.0);
        rst_n = 1'b1;
        wait_ticks(4);
        convert("after_reset_precharge", 0.5125, 4.0, 8'd0);

        // Re-arm during a count restarts the sequence
        offset = 8'd0;
        pulse_arm();
        wait_for_ready("rearm");
        interval(3.0, 3.0125);
        wait (pulse_en === 1'b1);
        wait_ticks(20);
        convert("rearm", 1.2625, 4.0, 8'd2);

        // Re-arm on the tick that would raise done
        // Stepping from the second counting edge and cmp high from the
        // seventh end the count at raw 5. The arm that rises with the second
        // high sample is seen as an edge on the tick after the decision, when
        // code would be loaded.
        random_mode     = 1'b1;
        random_ended    = 1'b0;
        random_cmp      = 1'b0;
        random_stepping = 1'b0;
        offset          = 8'd3;
        pulse_arm();
        wait_for_ready("rearm_finishing");
        @(posedge tick);
        #(1.3);
        random_ended = 1'b1;
        wait (pulse_en === 1'b1);
        repeat (5) begin
            @(posedge tick);
            #(1.3);
            random_stepping = 1'b1;
        end
        @(posedge tick);
        #(1.3);
        random_cmp = 1'b1;
        @(posedge tick);
        #(1.3);
        arm        = 1'b1;
        raw_loaded = 1'b0;
        done_seen  = 1'b0;
        repeat (6) begin
            @(negedge tick);
            if (raw === 8'd5 && ready === 1'b0 && pre === 1'b1)
                raw_loaded = 1'b1;
            if (done === 1'b1)
                done_seen = 1'b1;
        end
        check("rearm_finishing", raw_loaded, "the count did not end at raw 5 before the new arm");
        check("rearm_finishing", !done_seen && pre === 1'b1 && raw === 8'd0 && code === 9'd0,
              $sformatf("done seen %b pre %b raw %0d code %0d after a re-arm in the code tick",
                        done_seen, pre, raw, code));
        arm             = 1'b0;
        random_cmp      = 1'b0;
        random_stepping = 1'b0;
        random_ended    = 1'b0;
        random_mode     = 1'b0;
        wait_ticks(4);
        convert("after_rearm_finishing", 0.7625, 4.0, 8'd0);

        // A level arm starts one conversion only
        pulses_before = pre_count;
        offset = 8'd0;
        #(1.1);
        arm = 1'b1;
        wait_for_ready("arm_level");
        interval(3.0, 0.7625);
        wait_for_finish("arm_level");
        check_result("arm_level", 31, 1'b0);
        wait_ticks(200);
        check("arm_level", pre_count == pulses_before + 1 && done === 1'b1,
              "a held arm started a second sequence");
        arm = 1'b0;
        wait_ticks(4);

        // Back-to-back conversions
        convert("back_to_back_1", 2.0125, 4.0, 8'd0);
        check("back_to_back", done === 1'b1, "done missing");
        convert("back_to_back_2", 0.2625, 4.0, 8'd0);

        // Random controller inputs, fixed seed
        random_mode = 1'b1;
        repeat (RANDOM_RUNS)
            random_run();
        random_mode = 1'b0;
        arm = 1'b0;
        wait_ticks(4);
        check("random_outcomes", random_done > 0 && random_overflows > 0 && random_timeouts > 0 &&
                                 random_rearms > 0 && random_resets > 0,
              $sformatf("done %0d overflow %0d timeout %0d re-arm %0d reset %0d",
                        random_done, random_overflows, random_timeouts, random_rearms,
                        random_resets));
        $display("random runs: done %0d overflow %0d timeout %0d re-arm %0d reset %0d",
                 random_done, random_overflows, random_timeouts, random_rearms, random_resets);

        $display("checks = %0d", checks);
        $display("ticks compared = %0d, mismatches = %0d", ticks_compared, mismatches);
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(2000000.0);
        $display("FAIL watchdog: run did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
