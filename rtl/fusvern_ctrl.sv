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
    logic [7:0] count_delayed;
    logic [7:0] first_count;
    logic [7:0] offset_held;
    logic       cmp_sync;
    logic       cmp_seen;
    logic [4:0] low_difference;
    logic       finishing;

    logic       arm_rise;
    logic       ended_synced;

    assign arm_rise     = arm_sync[1] & ~arm_sync[2];
    assign ended_synced = ended_sync[1];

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

    // Input synchronisers
    // The comparator is continuous-time and can be metastable near balance,
    // so cmp passes one flip-flop before the filter. It is masked outside
    // COUNT, so a sample taken while waiting never reaches a decision.
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            arm_sync   <= 3'b000;
            ended_sync <= 2'b00;
            cmp_sync   <= 1'b0;
        end else begin
            arm_sync   <= {arm_sync[1:0], arm};
            ended_sync <= {ended_sync[0], ended};
            cmp_sync   <= cmp & (state == COUNT);
        end
    end

    // Offset register
    // offset is held from the start of the count. This takes its port delay
    // and hold buffers off the subtraction, and both of its ticks see the
    // same value.
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n)
            offset_held <= '0;
        else if (state != COUNT)
            offset_held <= offset;
    end

    // Sequencer and counter
    // pre is high in IDLE as well as in PRECHARGE. Vm and Vs are then held at
    // vpre between conversions, so leakage cannot float them out of the
    // pumps' and comparator's range, which the bias rails take tens of
    // nanoseconds to recover from.
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            timer          <= '0;
            count          <= '0;
            count_delayed  <= '0;
            first_count    <= '0;
            cmp_seen       <= 1'b0;
            finishing      <= 1'b0;
            low_difference <= '0;
            pre            <= 1'b1;
            ready          <= 1'b0;
            pulse_en       <= 1'b0;
            raw            <= '0;
            code           <= '0;
            done           <= 1'b0;
            overflow       <= 1'b0;
            timeout        <= 1'b0;
        end else if (arm_rise) begin
            // A new arm restarts the sequence from any state.
            state          <= PRECHARGE;
            timer          <= '0;
            count          <= '0;
            count_delayed  <= '0;
            first_count    <= '0;
            cmp_seen       <= 1'b0;
            finishing      <= 1'b0;
            low_difference <= '0;
            pre            <= 1'b1;
            ready          <= 1'b0;
            pulse_en       <= 1'b0;
            raw            <= '0;
            code           <= '0;
            done           <= 1'b0;
            overflow       <= 1'b0;
            timeout        <= 1'b0;
        end else begin
            // High part of raw - offset, one tick after the decision
            if (finishing) begin
                finishing <= 1'b0;
                done      <= 1'b1;
                code      <= subtract_high(raw[7:4], offset_held[7:4], low_difference);
            end

            case (state)
                PRECHARGE: begin
                    timer <= timer + 7'd1;
                    if (timer == PRECHARGE_LAST) begin
                        state <= WAIT;
                        timer <= '0;
                        pre   <= 1'b0;
                        ready <= 1'b1;
                    end
                end

                WAIT: begin
                    timer <= timer + 7'd1;
                    if (ended_synced) begin
                        state    <= COUNT;
                        pulse_en <= 1'b1;
                    end else if (timer == TIMEOUT_LAST) begin
                        state   <= IDLE;
                        pre     <= 1'b1;
                        ready   <= 1'b0;
                        timeout <= 1'b1;
                    end
                end

                COUNT: begin
                    // The filter judges the cmp sample and the count of the
                    // previous edge, one tick behind the comparator.
                    count_delayed <= count;
                    if (stepping)
                        count <= count + 8'd1;

                    if (cmp_sync && cmp_seen) begin
                        state          <= IDLE;
                        pre            <= 1'b1;
                        ready          <= 1'b0;
                        pulse_en       <= 1'b0;
                        raw            <= first_count;
                        low_difference <= subtract_low(first_count[3:0], offset_held[3:0]);
                        finishing      <= 1'b1;
                    end else if (count_delayed == RAW_LIMIT) begin
                        state          <= IDLE;
                        pre            <= 1'b1;
                        ready          <= 1'b0;
                        pulse_en       <= 1'b0;
                        overflow       <= 1'b1;
                        raw            <= RAW_LIMIT;
                        low_difference <= subtract_low(RAW_LIMIT[3:0], offset_held[3:0]);
                        finishing      <= 1'b1;
                    end else begin
                        cmp_seen    <= cmp_sync;
                        first_count <= count_delayed;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
