// ============================================================================
// fusvern_ctrl.sv  conversion sequencer, step counter and offset subtraction
// ============================================================================

`timescale 1ns/1ps

module fusvern_ctrl (
    input  logic       tick,
    input  logic       rst_n,
    input  logic       arm,
    input  logic       ended,
    input  logic       cmp,
    input  logic       stepping,
    input  logic [7:0] offset,
    output logic       pre,
    output logic       ready,
    output logic       pulse_en,
    output logic [7:0] raw,
    output logic [8:0] code,
    output logic       done,
    output logic       overflow,
    output logic       timeout
);

    localparam logic [6:0] PRECHARGE_LAST = 7'd7;      // 8 ticks, 4 clk cycles
    localparam logic [6:0] TIMEOUT_LAST   = 7'd127;    // 128 ticks, 64 clk cycles
    localparam logic [7:0] RAW_LIMIT      = 8'd240;

    typedef enum logic [1:0] {
        IDLE      = 2'd0,
        PRECHARGE = 2'd1,
        WAIT      = 2'd2,
        COUNT     = 2'd3
    } state_t;

    state_t     state;
    logic [2:0] arm_sync;
    logic [1:0] ended_sync;
    logic [6:0] timer;
    logic [7:0] count;
    logic [1:0] steps_seen;
    logic [7:0] offset_held;
    logic       cmp_sync;
    logic       cmp_seen;
    logic [4:0] low_difference;
    logic       finishing;

    logic       arm_rise;
    logic       ended_synced;
    logic [7:0] count_seen;
    logic [7:0] first_count;
    logic       deciding;
    logic       at_limit;
    logic       precharge_end;
    logic       wait_end;

    assign arm_rise     = arm_sync[1] & ~arm_sync[2];
    assign ended_synced = ended_sync[1];

    // Count history
    // The filter judges the count of the previous tick, and the code is the
    // count of the tick before that. Both are the count less the steps of
    // the last one or two ticks, which two flip-flops hold (steps_seen[0] of
    // the last tick, steps_seen[1] of the one before), where two 8-bit
    // registers clocked on every tick held them before. The subtraction is
    // read only at a decision, which needs cmp_sync, so its input is held at
    // zero until cmp_sync rises and its gates do not switch on every step.
    // The limit compares the count itself: the previous tick's count is 240
    // when the count is 241 after a step, or 240 after none.
    assign count_seen    = count & {8{cmp_sync}};
    assign first_count   = count_seen - {7'd0, steps_seen[0]} - {7'd0, steps_seen[1]};

    assign deciding      = (state == COUNT) & cmp_sync & cmp_seen;
    assign at_limit      = (state == COUNT) & (steps_seen[0] ? (count == RAW_LIMIT + 8'd1) : (count == RAW_LIMIT));
    assign precharge_end = (state == PRECHARGE) & (timer == PRECHARGE_LAST);
    assign wait_end      = (state == WAIT) & (ended_synced | (timer == TIMEOUT_LAST));

    // Clock gates
    // The tick runs at 200 MHz, and the clock pins of the flip-flops draw
    // most of the controller's supply current. Each group of registers takes
    // the tick only on the ticks on which it may change, so that while
    // counting only the low count, the step history, the comparator's
    // samples and the arm synchroniser are clocked.
    logic tick_arm;         // arm synchroniser: every tick
    logic tick_sequence;    // timer and ended synchroniser: precharge and wait
    logic tick_count;       // low count, step history, comparator samples
    logic tick_count_high;  // high count: a carry out of the low count
    logic tick_control;     // state and status outputs: on a change of state
    logic tick_result;      // offset, raw and code: on a change of state
    logic event_tick;

    assign event_tick = arm_rise | finishing | precharge_end | wait_end | deciding | at_limit;

    // The arm synchroniser's gate is always enabled, so that every
    // register's clock passes one gate and no group's tick comes a gate's
    // delay before the others'. DRIVE is the strength of the kit's clock gate
    // that synthesis puts in each place, chosen for the group's clock pins so
    // that the gated ticks arrive within about 0.1 ns of one another (0.15 to
    // 0.25 ns after the tick at tt).
    fusvern_clock_gate #(.DRIVE(1)) gate_arm (
        .tick   (tick),
        .enable (1'b1),
        .gated  (tick_arm)
    );

    fusvern_clock_gate #(.DRIVE(2)) gate_sequence (
        .tick   (tick),
        .enable (arm_rise | (state == PRECHARGE) | (state == WAIT)),
        .gated  (tick_sequence)
    );

    fusvern_clock_gate #(.DRIVE(2)) gate_count (
        .tick   (tick),
        .enable (arm_rise | (state == COUNT) | ((state == WAIT) & ended_synced)),
        .gated  (tick_count)
    );

    fusvern_clock_gate #(.DRIVE(1)) gate_count_high (
        .tick   (tick),
        .enable (arm_rise | ((state == COUNT) & stepping & (count[3:0] == 4'hf))),
        .gated  (tick_count_high)
    );

    fusvern_clock_gate #(.DRIVE(2)) gate_control (
        .tick   (tick),
        .enable (event_tick),
        .gated  (tick_control)
    );

    fusvern_clock_gate #(.DRIVE(4)) gate_result (
        .tick   (tick),
        .enable (event_tick),
        .gated  (tick_result)
    );

    // Offset subtraction
    // raw - offset is split over two ticks, because one 9-bit subtraction
    // misses the 5 ns tick at ss -40 C. The low nibble and its borrow are
    // taken at the decision, and the high part on the next tick. raw - offset
    // lies within -127 to 383, so only the top of the code range saturates.
    function automatic logic [4:0] subtract_low(input logic [3:0] value,
                                                input logic [3:0] stored);
        subtract_low = {1'b0, value} - {1'b0, stored};
    endfunction

    function automatic logic [8:0] subtract_high(input logic [3:0] value,
                                                 input logic [3:0] stored,
                                                 input logic [4:0] low);
        logic signed [5:0] high;
        high = $signed({2'b00, value}) - $signed({{2{stored[3]}}, stored})
             - $signed({5'd0, low[4]});
        if (high > 6'sd15)
            subtract_high = 9'h0ff;
        else
            subtract_high = {high[4:0], low[3:0]};
    endfunction

    // Arm synchroniser, on every tick, so that an arm restarts the sequence
    // from any state.
    always_ff @(posedge tick_arm or negedge rst_n) begin
        if (!rst_n)
            arm_sync <= 3'b000;
        else
            arm_sync <= {arm_sync[1:0], arm};
    end

    // Precharge and wait
    // ended passes two flip-flops; ended_synced is read in WAIT only, and
    // the synchroniser runs through the eight ticks of precharge before it.
    always_ff @(posedge tick_sequence or negedge rst_n) begin
        if (!rst_n) begin
            ended_sync <= 2'b00;
            timer      <= '0;
        end else begin
            ended_sync <= {ended_sync[0], ended};
            if (arm_rise)
                timer <= '0;
            else if (state == PRECHARGE)
                timer <= precharge_end ? 7'd0 : timer + 7'd1;
            else if (state == WAIT)
                timer <= timer + 7'd1;
        end
    end

    // Comparator samples and low count
    // The comparator is continuous-time and can be metastable near balance,
    // so cmp passes one flip-flop before the filter. It is masked outside
    // COUNT, so a sample taken while waiting never reaches a decision; the
    // tick that enters COUNT clears it.
    always_ff @(posedge tick_count or negedge rst_n) begin
        if (!rst_n) begin
            cmp_sync   <= 1'b0;
            cmp_seen   <= 1'b0;
            count[3:0] <= '0;
            steps_seen <= '0;
        end else begin
            cmp_sync <= cmp & (state == COUNT);
            if (arm_rise) begin
                cmp_seen   <= 1'b0;
                count[3:0] <= '0;
                steps_seen <= '0;
            end else if (state == COUNT) begin
                // The controller counts only the steps that the pulse
                // generator made.
                steps_seen <= {steps_seen[0], stepping};
                if (stepping)
                    count[3:0] <= count[3:0] + 4'd1;
                if (!deciding && !at_limit)
                    cmp_seen <= cmp_sync;
            end
        end
    end

    always_ff @(posedge tick_count_high or negedge rst_n) begin
        if (!rst_n)
            count[7:4] <= '0;
        else if (arm_rise)
            count[7:4] <= '0;
        else
            count[7:4] <= count[7:4] + 4'd1;
    end

    // Sequencer and status
    // pre is high in IDLE as well as in PRECHARGE. Vm and Vs are then held at
    // vpre between conversions, so leakage cannot float them out of the
    // pumps' and comparator's range, which the bias rails take tens of
    // nanoseconds to recover from.
    always_ff @(posedge tick_control or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            finishing <= 1'b0;
            pre       <= 1'b1;
            ready     <= 1'b0;
            pulse_en  <= 1'b0;
            done      <= 1'b0;
            overflow  <= 1'b0;
            timeout   <= 1'b0;
        end else if (arm_rise) begin
            // A new arm restarts the sequence from any state.
            state     <= PRECHARGE;
            finishing <= 1'b0;
            pre       <= 1'b1;
            ready     <= 1'b0;
            pulse_en  <= 1'b0;
            done      <= 1'b0;
            overflow  <= 1'b0;
            timeout   <= 1'b0;
        end else begin
            // code is loaded one tick after the decision
            if (finishing) begin
                finishing <= 1'b0;
                done      <= 1'b1;
            end

            if (precharge_end) begin
                state <= WAIT;
                pre   <= 1'b0;
                ready <= 1'b1;
            end else if (wait_end) begin
                if (ended_synced) begin
                    state    <= COUNT;
                    pulse_en <= 1'b1;
                end else begin
                    state   <= IDLE;
                    pre     <= 1'b1;
                    ready   <= 1'b0;
                    timeout <= 1'b1;
                end
            end else if (deciding || at_limit) begin
                // The filter judges the cmp sample and the count of the
                // previous edge, one tick behind the comparator.
                state     <= IDLE;
                pre       <= 1'b1;
                ready     <= 1'b0;
                pulse_en  <= 1'b0;
                overflow  <= !deciding;
                finishing <= 1'b1;
            end
        end
    end

    // Offset, raw and code
    // offset is held from the start of the count, the last load being on
    // the tick that enters COUNT. This takes its port delay and hold buffers
    // off the subtraction, and both of its ticks see the same value.
    always_ff @(posedge tick_result or negedge rst_n) begin
        if (!rst_n) begin
            offset_held    <= '0;
            low_difference <= '0;
            raw            <= '0;
            code           <= '0;
        end else begin
            if (state != COUNT)
                offset_held <= offset;

            if (arm_rise) begin
                low_difference <= '0;
                raw            <= '0;
                code           <= '0;
            end else if (finishing) begin
                // High part of raw - offset, one tick after the decision
                code <= subtract_high(raw[7:4], offset_held[7:4], low_difference);
            end else if (deciding) begin
                raw            <= first_count;
                low_difference <= subtract_low(first_count[3:0], offset_held[3:0]);
            end else if (at_limit) begin
                raw            <= RAW_LIMIT;
                low_difference <= subtract_low(RAW_LIMIT[3:0], offset_held[3:0]);
            end
        end
    end

endmodule


// ============================================================================
// fusvern_clock_gate  latch-based gate of the tick for one register group
// ============================================================================
// The enable passes a latch that is open while the tick is low, so it cannot
// change while the tick is high and the gated tick has no glitch. Synthesis
// for the transistor benches puts the kit's integrated clock gate in its
// place (rtl/fusvern_clock_gate_sky130.sv).

module fusvern_clock_gate #(
    parameter int DRIVE = 1     // strength of the kit's clock gate in synthesis: 1, 2 or 4
) (
    input  logic tick,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    always_latch begin
        if (!tick)
            enable_latched = enable;
    end

    assign gated = tick & enable_latched;

endmodule
