// ============================================================================
// fusvern.v  behavioural view of the converter for integration
// ============================================================================

`timescale 1ns/1ps

// LSB_PS and LEAD_NS are the least-squares line through the mid-points of
// five transistor conversions at tt and trim 32 with every kit cell as
// extracted (raw 32, 33, 70, 108 and 146 at 0 ps, 25 ps, 1, 2 and 3 ns;
// design notes 1.36), which the view reads exactly. LEAD_NS is the charge
// time that the converter adds to the interval: the gate's clear delay less
// the master's make time, with the offsets of the precharge and the trip
// point.
module fusvern #(
    parameter real LSB_PS    = 26.32,
    parameter real TRIM_STEP = 0.00794,
    parameter real LEAD_NS   = 0.830
) (
`ifdef USE_POWER_PINS
    inout  wire       vdd,
    inout  wire       vss,
`endif
    input  wire       iref,
    input  wire       vpre,
    input  wire       clk,
    input  wire       rst_n,
    input  wire       arm,
    input  wire       start,
    input  wire       stop,
    input  wire       test_mode,
    input  wire       test_low,
    input  wire [5:0] trim,
    input  wire [7:0] offset,
    output reg  [7:0] raw,
    output reg  [8:0] code,
    output reg        ready,
    output reg        done,
    output reg        overflow,
    output reg        timeout
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam PRECHARGE_TICKS = 8;      // 4 clk cycles
    localparam TIMEOUT_TICKS   = 128;    // 64 clk cycles
    localparam RAW_LIMIT       = 240;
    localparam TRIM_MID        = 32;

    // Edge times are whole picoseconds, so a femtosecond of slack settles
    // floating-point ties in favour of the comparator.
    localparam real TIE_PS = 0.001;

    localparam IDLE      = 2'd0;
    localparam PRECHARGE = 2'd1;
    localparam WAIT      = 2'd2;
    localparam COUNT     = 2'd3;

    // ------------------------------------------------------------------------
    // Supply and reset
    // ------------------------------------------------------------------------

    wire powered;

`ifdef USE_POWER_PINS
    assign powered = (vdd === 1'b1) && (vss === 1'b0);
`else
    assign powered = 1'b1;
`endif

    wire reset = !(powered && rst_n === 1'b1);

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    reg        pre;
    reg        pulse_en;
    reg        stepping;
    reg        cmp;
    reg  [1:0] phase;
    reg  [2:0] arm_history;
    reg  [1:0] ended_history;
    reg        held_high;
    reg        sampled;
    reg        sample_high;
    reg        code_due;
    reg  [7:0] counted_offset;
    integer    elapsed;
    integer    count;
    integer    held_count;
    integer    sample_count;
    integer    final_count;
    integer    steps;

    reg        opened;
    reg        ended;
    reg        ready_synced;
    reg        close_clock;
    real       open_ns;
    real       charge_ps;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    // N·I scales with the trim, so the LSB scales with its inverse.
    function real lsb_ps;
        input [5:0] setting;
        begin
            lsb_ps = LSB_PS / (1.0 + (setting * 1.0 - TRIM_MID) * TRIM_STEP);
        end
    endfunction

    function [8:0] offset_code;
        input integer     value;
        input [7:0]       stored;
        integer           difference;
        begin
            difference = value - $signed(stored);
            if (difference > 255)
                difference = 255;
            else if (difference < -256)
                difference = -256;
            offset_code = difference[8:0];
        end
    endfunction

    // raw at the decision, code and done one tick later
    task conclude;
        input integer value;
        input         limit;
        begin
            phase       = IDLE;
            pre         = 1'b1;
            pulse_en    = 1'b0;
            code_due    = 1'b1;
            final_count = value;
            ready    <= 1'b0;
            overflow <= limit;
            raw      <= (^trim === 1'bx) ? 8'bx : value[7:0];
        end
    endtask

    task publish;
        begin
            code_due = 1'b0;
            done    <= 1'b1;
            code    <= (^trim === 1'bx) ? 9'bx : offset_code(final_count, counted_offset);
        end
    endtask

    // ------------------------------------------------------------------------
    // Interval gate
    // ------------------------------------------------------------------------

    // Test mode opens on one edge of start and closes on the other, and ready
    // only arms the gate after a closing edge, so a whole phase is converted.
    wire armed      = test_mode ? ready_synced : ready;
    wire open_edge  = test_mode ? start ^ test_low : start;
    wire close_edge = test_mode ? ~(start ^ test_low) : stop;

    always @(close_edge)
        close_clock <= #(LEAD_NS) close_edge;

    always @(posedge open_edge)
        if (!reset && !pre && !timeout && armed && !opened && !ended) begin
            opened  = 1'b1;
            open_ns = $realtime;
        end

    always @(posedge close_clock)
        if (!reset && !pre) begin
            if (armed && !ended) begin
                charge_ps = opened ? 1000.0 * ($realtime - open_ns) : 0.0;
                ended     = 1'b1;
            end
            ready_synced = ready && !ended && !timeout;
        end

    initial begin
        opened       = 1'b0;
        ended        = 1'b0;
        ready_synced = 1'b0;
        charge_ps    = 0.0;
    end

    always @(posedge pre or posedge reset) begin
        opened       = 1'b0;
        ended        = 1'b0;
        ready_synced = 1'b0;
        charge_ps    = 0.0;
    end

    always @(posedge timeout) begin
        opened       = 1'b0;
        ready_synced = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Sequencer, pulse generator and comparator, on every clk edge
    // ------------------------------------------------------------------------

    always @(posedge clk or negedge clk or posedge reset) begin : edge_step
        reg arm_rose;
        reg ended_seen;

        if (reset) begin
            phase         = IDLE;
            arm_history   = 3'b000;
            ended_history = 2'b00;
            elapsed       = 0;
            count         = 0;
            held_count    = 0;
            held_high     = 1'b0;
            sampled       = 1'b0;
            code_due      = 1'b0;
            steps         = 0;
            pre           = 1'b1;
            pulse_en      = 1'b0;
            stepping      = 1'b0;
            cmp           = 1'b0;
            raw      <= 8'd0;
            code     <= 9'd0;
            ready    <= 1'b0;
            done     <= 1'b0;
            overflow <= 1'b0;
            timeout  <= 1'b0;
        end else begin
            // Two synchronising flip-flops on arm and on the end of interval
            arm_rose      = arm_history[1] && !arm_history[2];
            ended_seen    = ended_history[1];
            arm_history   = {arm_history[1:0], arm === 1'b1};
            ended_history = {ended_history[0], ended};

            if (arm_rose) begin
                phase      = PRECHARGE;
                elapsed    = 0;
                count      = 0;
                held_count = 0;
                held_high  = 1'b0;
                sampled    = 1'b0;
                code_due   = 1'b0;
                pre        = 1'b1;
                pulse_en   = 1'b0;
                raw      <= 8'd0;
                code     <= 9'd0;
                ready    <= 1'b0;
                done     <= 1'b0;
                overflow <= 1'b0;
                timeout  <= 1'b0;
            end else begin
                if (code_due)
                    publish;

                case (phase)
                    PRECHARGE: begin
                        elapsed = elapsed + 1;
                        if (elapsed == PRECHARGE_TICKS) begin
                            phase   = WAIT;
                            elapsed = 0;
                            pre     = 1'b0;
                            ready  <= 1'b1;
                        end
                    end

                    WAIT: begin
                        elapsed = elapsed + 1;
                        if (ended_seen) begin
                            phase          = COUNT;
                            pulse_en       = 1'b1;
                            counted_offset = offset;
                        end else if (elapsed == TIMEOUT_TICKS) begin
                            phase    = IDLE;
                            pre      = 1'b1;
                            ready   <= 1'b0;
                            timeout <= 1'b1;
                        end
                    end

                    COUNT: begin
                        // Two successive high samples stop the count, at the
                        // first. Each sample is judged one tick late, after
                        // the comparator's synchroniser.
                        if (sampled) begin
                            if (sample_high && held_high)
                                conclude(held_count, 1'b0);
                            else if (sample_count == RAW_LIMIT)
                                conclude(RAW_LIMIT, 1'b1);
                            else begin
                                held_high  = sample_high;
                                held_count = sample_count;
                            end
                        end
                        sampled      = 1'b1;
                        sample_high  = cmp;
                        sample_count = count;
                        if (stepping)
                            count = count + 1;
                    end

                    default: ;
                endcase
            end

            // Slave step of this edge, retimed enable, then the comparator
            if (pre)
                steps = 0;
            else if (stepping)
                steps = steps + 1;
            stepping = pulse_en;
            cmp      = steps * lsb_ps(trim) >= charge_ps - TIE_PS;
        end
    end

endmodule
