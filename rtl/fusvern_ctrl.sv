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
    logic [7:0] first_count;
    logic       cmp_seen;

    logic       arm_rise;
    logic       ended_synced;

    assign arm_rise     = arm_sync[1] & ~arm_sync[2];
    assign ended_synced = ended_sync[1];

    // Saturating raw - offset
    function automatic logic [8:0] subtract_offset(input logic [7:0] value,
                                                   input logic [7:0] stored);
        logic signed [9:0] difference;
        difference = $signed({2'b00, value}) - $signed({{2{stored[7]}}, stored});
        if (difference > 10'sd255)
            subtract_offset = 9'h0ff;
        else if (difference < -10'sd256)
            subtract_offset = 9'h100;
        else
            subtract_offset = difference[8:0];
    endfunction

    // Input synchronisers
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            arm_sync   <= 3'b000;
            ended_sync <= 2'b00;
        end else begin
            arm_sync   <= {arm_sync[1:0], arm};
            ended_sync <= {ended_sync[0], ended};
        end
    end

    // Sequencer and counter
    always_ff @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            count       <= '0;
            first_count <= '0;
            cmp_seen    <= 1'b0;
            pre         <= 1'b0;
            ready       <= 1'b0;
            pulse_en    <= 1'b0;
            raw         <= '0;
            code        <= '0;
            done        <= 1'b0;
            overflow    <= 1'b0;
            timeout     <= 1'b0;
        end else if (arm_rise) begin
            // A new arm restarts the sequence from any state.
            state       <= PRECHARGE;
            timer       <= '0;
            count       <= '0;
            first_count <= '0;
            cmp_seen    <= 1'b0;
            pre         <= 1'b1;
            ready       <= 1'b0;
            pulse_en    <= 1'b0;
            raw         <= '0;
            code        <= '0;
            done        <= 1'b0;
            overflow    <= 1'b0;
            timeout     <= 1'b0;
        end else begin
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
                        ready   <= 1'b0;
                        timeout <= 1'b1;
                    end
                end

                COUNT: begin
                    // The cmp sample of this edge belongs to the count before
                    // the step that this edge starts.
                    if (stepping)
                        count <= count + 8'd1;

                    if (cmp && cmp_seen) begin
                        state    <= IDLE;
                        ready    <= 1'b0;
                        pulse_en <= 1'b0;
                        done     <= 1'b1;
                        raw      <= first_count;
                        code     <= subtract_offset(first_count, offset);
                    end else if (count == RAW_LIMIT) begin
                        state    <= IDLE;
                        ready    <= 1'b0;
                        pulse_en <= 1'b0;
                        done     <= 1'b1;
                        overflow <= 1'b1;
                        raw      <= RAW_LIMIT;
                        code     <= subtract_offset(RAW_LIMIT, offset);
                    end else begin
                        cmp_seen    <= cmp;
                        first_count <= count;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
