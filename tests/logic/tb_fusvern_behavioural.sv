// ============================================================================
// tb_fusvern_behavioural.sv  behavioural view against RTL and transistors
// ============================================================================

`timescale 1ns/1ps

module tb_fusvern_behavioural;

    // ------------------------------------------------------------------------
    // Timing and scale
    // ------------------------------------------------------------------------

    localparam real CLK_HALF_NS    = 5.0;     // 100 MHz
    localparam real LEAD_NS        = 0.830;
    localparam real LSB_PS         = 26.32;
    localparam real TRIM_STEP      = 0.00794;
    localparam real UP_END_NS      = 1.3;
    localparam real COMPARE_NS     = 3.0;
    localparam real ENABLE_NS      = 0.6;
    localparam real TESTER_NS      = 23.0;    // tester clock period
    localparam int  WAIT_LIMIT     = 800;     // ticks allowed for any awaited event
    localparam int  TRANSISTOR_LSB = 2;       // tolerance against the transistor codes
    localparam int  SHOWN_LIMIT    = 20;

    // ------------------------------------------------------------------------
    // Shared inputs
    // ------------------------------------------------------------------------

    logic       supply_on = 1'b1;
    wire        vdd = supply_on;
    wire        vss = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       arm = 1'b0;
    logic       start = 1'b0;
    logic       stop = 1'b0;
    logic       test_mode = 1'b0;
    logic       test_low = 1'b0;
    logic [5:0] trim = 6'd32;
    logic [7:0] offset = 8'd0;

    always #(CLK_HALF_NS) clk = ~clk;

    // ------------------------------------------------------------------------
    // Behavioural view
    // ------------------------------------------------------------------------

    logic [7:0] raw;
    logic [8:0] code;
    logic       ready;
    logic       done;
    logic       overflow;
    logic       timeout;

    fusvern behavioural (
        .vdd       (vdd),
        .vss       (vss),
        .iref      (1'b0),
        .vpre      (1'b0),
        .clk       (clk),
        .rst_n     (rst_n),
        .arm       (arm),
        .start     (start),
        .stop      (stop),
        .test_mode (test_mode),
        .test_low  (test_low),
        .trim      (trim),
        .offset    (offset),
        .raw       (raw),
        .code      (code),
        .ready     (ready),
        .done      (done),
        .overflow  (overflow),
        .timeout   (timeout)
    );

    // ------------------------------------------------------------------------
    // RTL controller with its analog side
    // ------------------------------------------------------------------------

    logic       tick;
    logic       clk_late = 1'b0;
    logic       ended = 1'b0;
    logic       cmp = 1'b0;
    logic       stepping = 1'b0;
    logic       pre;
    logic       rtl_ready;
    logic       pulse_en;
    logic [7:0] rtl_raw;
    logic [8:0] rtl_code;
    logic       rtl_done;
    logic       rtl_overflow;
    logic       rtl_timeout;

    // One tick on each clk edge, as the pulse generator's edge detector gives
    always @(clk) clk_late <= #(1.0) clk;
    assign tick = clk ^ clk_late;

    fusvern_ctrl ctrl (
        .tick     (tick),
        .rst_n    (rst_n),
        .arm      (arm),
        .ended    (ended),
        .cmp      (cmp),
        .stepping (stepping),
        .offset   (offset),
        .pre      (pre),
        .ready    (rtl_ready),
        .pulse_en (pulse_en),
        .raw      (rtl_raw),
        .code     (rtl_code),
        .done     (rtl_done),
        .overflow (rtl_overflow),
        .timeout  (rtl_timeout)
    );

    // Normal-mode gate: the first start after ready opens, stop closes after
    // the clear delay
    logic opened = 1'b0;
    logic stop_late = 1'b0;
    real  open_ns = 0.0;
    real  charge_ps = 0.0;

    always @(stop) stop_late <= #(LEAD_NS) stop;

    always @(posedge start)
        if (rtl_ready && !pre && !ended && !opened) begin
            opened  = 1'b1;
            open_ns = $realtime;
        end

    always @(posedge stop_late)
        if (rtl_ready && !pre && !ended) begin
            charge_ps = opened ? 1000.0 * ($realtime - open_ns) : 0.0;
            ended     = 1'b1;
        end

    always @(posedge pre or negedge rst_n or posedge rtl_timeout) begin
        opened = 1'b0;
        if (pre || !rst_n) begin
            ended     = 1'b0;
            charge_ps = 0.0;
        end
    end

    // Pulse generator and comparator
    logic enable_seen = 1'b0;
    int   steps = 0;

    always @(pulse_en) enable_seen <= #(ENABLE_NS) pulse_en;

    always @(posedge tick) begin
        logic step_now;
        step_now = stepping;
        #(UP_END_NS);
        if (pre)
            steps = 0;
        else if (step_now)
            steps++;
        stepping = enable_seen;
        #(COMPARE_NS - UP_END_NS);
        cmp = steps * lsb_ps(trim) >= charge_ps - 0.001;
    end

    // ------------------------------------------------------------------------
    // Bookkeeping
    // ------------------------------------------------------------------------

    int behavioural_mismatches = 0;
    int checks = 0;
    int shown = 0;
    int ticks_compared = 0;
    bit against_rtl = 1'b0;

    function automatic real lsb_ps(input int setting);
        return LSB_PS / (1.0 + (setting - 32) * TRIM_STEP);
    endfunction

    // Steps until the slave passes the charge of width_ns plus the clear delay
    function automatic int expected_raw(input real width_ns, input int setting);
        int needed;
        needed = $rtoi($ceil(1000.0 * (width_ns + LEAD_NS) / lsb_ps(setting) - 1.0e-6));
        return (needed > 240) ? 240 : needed;
    endfunction

    task automatic miss(input string detail);
        behavioural_mismatches++;
        if (shown < SHOWN_LIMIT)
            $display("FAIL %s", detail);
        shown++;
    endtask

    task automatic check(input string name, input bit condition, input string detail);
        checks++;
        if (!condition)
            miss($sformatf("%s: %s", name, detail));
    endtask

    // Status and codes of both sides, half a tick after every clk edge
    always @(clk) begin
        #(CLK_HALF_NS / 2);
        if (against_rtl) begin
            ticks_compared++;
            if ({ready, done, overflow, timeout, raw, code} !==
                {rtl_ready, rtl_done, rtl_overflow, rtl_timeout, rtl_raw, rtl_code})
                miss($sformatf("against RTL at %0.1f ns: ready %b done %b overflow %b timeout %b raw %0d code %0d, RTL %b %b %b %b %0d %0d",
                               $realtime, ready, done, overflow, timeout, raw, code,
                               rtl_ready, rtl_done, rtl_overflow, rtl_timeout, rtl_raw, rtl_code));
        end
    end

    // ------------------------------------------------------------------------
    // Sequence helpers
    // ------------------------------------------------------------------------

    task automatic pulse_arm();
        @(posedge clk);
        #(1.7);
        arm = 1'b1;
        #(20.0);
        arm = 1'b0;
    endtask

    task automatic wait_for_ready(input string name);
        int waited = 0;
        while (ready !== 1'b1 && waited < WAIT_LIMIT) begin
            @(clk);
            waited++;
        end
        check(name, ready === 1'b1, "ready never rose");
    endtask

    task automatic wait_for_finish(input string name);
        int waited = 0;
        while (done !== 1'b1 && timeout !== 1'b1 && waited < WAIT_LIMIT) begin
            @(clk);
            waited++;
        end
        check(name, done === 1'b1 || timeout === 1'b1, "neither done nor timeout");
        wait_clk_edges(2);
    endtask

    task automatic wait_clk_edges(input int count);
        repeat (count) @(clk);
        #(1.0);
    endtask

    task automatic interval(input real lead_ns, input real width_ns);
        #(lead_ns);
        fork
            begin
                start = 1'b1;
                #(width_ns + 1.0);
                start = 1'b0;
            end
            begin
                #(width_ns);
                stop = 1'b1;
                #(1.0);
                stop = 1'b0;
            end
        join
    endtask

    // One normal-mode conversion, returning the view's raw code
    task automatic convert(input string name, input real width_ns, input int setting,
                           input logic [7:0] stored, output int result);
        trim   = 6'(setting);
        offset = stored;
        pulse_arm();
        wait_for_ready(name);
        interval(3.7, width_ns);
        wait_for_finish(name);
        result = raw;
        check(name, done === 1'b1 && raw == expected_raw(width_ns, setting) &&
                    overflow === (expected_raw(width_ns, setting) == 240),
              $sformatf("raw %0d overflow %b, expected raw %0d at trim %0d",
                        raw, overflow, expected_raw(width_ns, setting), setting));
    endtask

    // One test-mode conversion of a phase of a free-running tester clock
    task automatic convert_phase(input string name, input real width_ns, input bit low,
                                 output int result);
        bit running;
        test_mode = 1'b1;
        test_low  = low;
        start     = low;
        running   = 1'b1;
        pulse_arm();
        fork
            while (running) begin
                start = !low;
                #(width_ns);
                start = low;
                #(TESTER_NS - width_ns);
            end
            begin
                wait_for_ready(name);
                wait_for_finish(name);
                running = 1'b0;
            end
        join
        result    = raw;
        test_mode = 1'b0;
        test_low  = 1'b0;
        start     = 1'b0;
        check(name, done === 1'b1 && raw == expected_raw(width_ns, trim),
              $sformatf("raw %0d done %b, expected %0d", raw, done, expected_raw(width_ns, trim)));
    endtask

    task automatic against_transistor(input string name, input real width_ns, input int setting,
                                      input int recorded);
        int result;
        convert(name, width_ns, setting, 8'd0, result);
        check(name, result - recorded <= TRANSISTOR_LSB && result - recorded >= -TRANSISTOR_LSB,
              $sformatf("raw %0d, transistors %0d", result, recorded));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin : cases
        int seed;
        int result;
        int short_code;
        int long_code;

        seed = 20261224;
        #(12.3);
        rst_n = 1'b1;
        wait_clk_edges(4);
        against_rtl = 1'b1;

        // Conversions against the RTL
        convert("normal_1ns_mid_trim",   1.0,    32, 8'd0,   result);
        convert("normal_3ns_offset",     3.0,    32, 8'd12,  result);
        convert("normal_4ns_top_trim",   4.0,    63, 8'hf6,  result);
        convert("normal_zero_low_trim",  0.0,    0,  8'd5,   result);
        convert("normal_short_trim_45",  0.7375, 45, 8'd3,   result);
        convert("below_overflow",        5.3,    32, 8'd0,   result);
        convert("overflow",              6.2,    32, 8'd0,   result);
        convert("overflow_long",         12.0,   20, 8'h80,  result);
        convert("saturate_high",         4.0,    32, 8'h9c,  result);
        convert("saturate_from_top",     0.0,    32, 8'h7f,  result);

        // Random intervals, trims and offsets, fixed seed
        for (int trial = 0; trial < 30; trial++) begin
            real width_ns;
            int  setting;
            width_ns = ($unsigned($random(seed)) % 4500) / 1000.0;
            setting  = $unsigned($random(seed)) % 64;
            convert($sformatf("random_%0d", trial), width_ns, setting,
                    8'($unsigned($random(seed)) % 256), result);
        end

        // Timeout with no interval, then with a lost stop
        pulse_arm();
        wait_for_ready("timeout_idle");
        wait_for_finish("timeout_idle");
        check("timeout_idle", timeout === 1'b1 && done === 1'b0, "no timeout");
        pulse_arm();
        wait_for_ready("lost_stop");
        #(4.0);
        start = 1'b1;
        #(1.0);
        start = 1'b0;
        wait_for_finish("lost_stop");
        check("lost_stop", timeout === 1'b1 && done === 1'b0, "no timeout");

        // Stop before start gives no charge
        trim = 6'd32;
        pulse_arm();
        wait_for_ready("stop_before_start");
        #(4.0);
        stop = 1'b1;
        #(1.0);
        stop = 1'b0;
        #(2.0);
        start = 1'b1;
        #(1.0);
        start = 1'b0;
        wait_for_finish("stop_before_start");
        check("stop_before_start", done === 1'b1 && raw === 8'd0, $sformatf("raw %0d", raw));

        // Re-arm during a count, and reset in mid-conversion
        pulse_arm();
        wait_for_ready("rearm");
        interval(3.0, 3.0);
        wait_clk_edges(30);
        convert("rearm", 1.25, 32, 8'd2, result);
        pulse_arm();
        wait_for_ready("reset_midway");
        interval(3.0, 3.5);
        wait_clk_edges(25);
        #(1.3);
        rst_n = 1'b0;
        #(9.0);
        rst_n = 1'b1;
        wait_clk_edges(20);
        check("reset_midway", {ready, done, timeout, raw, code} === '0, "not cleared by rst_n");
        convert("after_reset", 1.75, 32, 8'd0, result);

        // Test mode, high and low phases of the tester clock
        against_rtl = 1'b0;
        convert_phase("test_high_1ns", 1.0, 1'b0, result);
        convert_phase("test_low_1ns", 1.0, 1'b1, result);
        convert_phase("test_high_3ns", 3.0, 1'b0, result);

        // Supply off holds the view in reset
        supply_on = 1'b0;
        pulse_arm();
        wait_clk_edges(40);
        check("unpowered", {ready, done, timeout, raw, code} === '0, "view active without vdd");
        supply_on = 1'b1;
        wait_clk_edges(4);

        // --------------------------------------------------------------------
        // Transistor results
        // --------------------------------------------------------------------

        // Extracted pump array and kit cells, every other block as its
        // schematic, typical corner, trim 32: the convert bench (0 ps, 25 ps,
        // 1 ns, 3 ns) in the CI run of d00cb27 and the supply bench (2 ns,
        // signoff sim), 2026-12-25.
        convert("transistor_1ns", 1.0, 32, 8'd0, short_code);
        convert("transistor_3ns", 3.0, 32, 8'd0, long_code);
        check("transistor_span_trim_32", long_code - short_code - 76 <= TRANSISTOR_LSB &&
                                         long_code - short_code - 76 >= -TRANSISTOR_LSB,
              $sformatf("3 ns less 1 ns reads %0d, transistors 76", long_code - short_code));

        against_transistor("transistor_0ps_trim_32",    0.0,   32, 32);
        against_transistor("transistor_25ps_trim_32",   0.025, 32, 33);
        against_transistor("transistor_1000ps_trim_32", 1.0,   32, 70);
        against_transistor("transistor_2000ps_trim_32", 2.0,   32, 108);
        against_transistor("transistor_3000ps_trim_32", 3.0,   32, 146);

        $display("checks = %0d, ticks against the RTL = %0d", checks, ticks_compared);
        $display("behavioural_mismatches = %0d", behavioural_mismatches);
        $finish;
    end

    // Watchdog
    initial begin
        #(1000000.0);
        $display("FAIL watchdog: run did not finish");
        $display("behavioural_mismatches = %0d", behavioural_mismatches + 1);
        $finish;
    end

endmodule
