// ============================================================================
// fusvern_ctrl_ref.sv  reference model of the controller
// ============================================================================

`timescale 1ns/1ps

module fusvern_ctrl_ref (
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

    // ------------------------------------------------------------------------
    // Sequence in ticks, two a clk cycle
    // ------------------------------------------------------------------------

    localparam int PRECHARGE_TICKS = 8;
    localparam int TIMEOUT_TICKS   = 128;
    localparam int RAW_LIMIT       = 240;

    typedef enum {RESTING, PRECHARGING, WAITING, COUNTING} phase_t;

    phase_t     phase;
    int         elapsed;
    int         steps;
    int         held_steps;
    bit         held_high;
    bit         sampled;
    bit         sample_high;
    int         sample_steps;
    int         final_steps;
    logic [7:0] counted_offset;
    bit         code_due;

    // Input samples, bit 0 the newest
    bit [2:0] arm_samples;
    bit [1:0] ended_samples;

    function automatic logic [8:0] saturated_code(input int value, input logic [7:0] stored);
        int difference;
        difference = value - int'($signed(stored));
        if (difference > 255)
            difference = 255;
        else if (difference < -256)
            difference = -256;
        return 9'(difference);
    endfunction

    task automatic clear_outputs();
        pre      <= 1'b1;
        ready    <= 1'b0;
        pulse_en <= 1'b0;
        raw      <= '0;
        code     <= '0;
        done     <= 1'b0;
        overflow <= 1'b0;
        timeout  <= 1'b0;
    endtask

    // raw at the decision, code and done on the next tick
    task automatic finish_conversion(input int value, input bit limit);
        phase       = RESTING;
        final_steps = value;
        code_due    = 1;
        pre      <= 1'b1;
        ready    <= 1'b0;
        pulse_en <= 1'b0;
        overflow <= limit;
        raw      <= 8'(value);
    endtask

    task automatic forget_count();
        steps      = 0;
        held_steps = 0;
        held_high  = 0;
        sampled    = 0;
        code_due   = 0;
    endtask

    always @(posedge tick or negedge rst_n) begin
        bit arm_rose;
        bit ended_seen;

        if (!rst_n) begin
            phase   = RESTING;
            elapsed = 0;
            forget_count();
            arm_samples   = '0;
            ended_samples = '0;
            clear_outputs();
        end else begin
            // Two flip-flops of synchronisation, then the edge of arm
            arm_rose   = arm_samples[1] && !arm_samples[2];
            ended_seen = ended_samples[1];
            arm_samples   = {arm_samples[1:0], arm};
            ended_samples = {ended_samples[0], ended};

            if (arm_rose) begin
                phase   = PRECHARGING;
                elapsed = 0;
                forget_count();
                clear_outputs();
            end else begin
                if (code_due) begin
                    code_due = 0;
                    done <= 1'b1;
                    code <= saturated_code(final_steps, counted_offset);
                end

                case (phase)
                    PRECHARGING: begin
                        elapsed++;
                        if (elapsed == PRECHARGE_TICKS) begin
                            phase   = WAITING;
                            elapsed = 0;
                            pre   <= 1'b0;
                            ready <= 1'b1;
                        end
                    end

                    WAITING: begin
                        elapsed++;
                        if (ended_seen) begin
                            // The code takes the offset of this tick.
                            phase          = COUNTING;
                            counted_offset = offset;
                            pulse_en <= 1'b1;
                        end else if (elapsed == TIMEOUT_TICKS) begin
                            phase = RESTING;
                            pre     <= 1'b1;
                            ready   <= 1'b0;
                            timeout <= 1'b1;
                        end
                    end

                    COUNTING: begin
                        // Each sample reaches the glitch filter one tick late,
                        // through the comparator's synchroniser.
                        if (sampled) begin
                            if (sample_high && held_high)
                                finish_conversion(held_steps, 1'b0);
                            else if (sample_steps == RAW_LIMIT)
                                finish_conversion(RAW_LIMIT, 1'b1);
                            else begin
                                held_high  = sample_high;
                                held_steps = sample_steps;
                            end
                        end
                        sampled      = 1;
                        sample_high  = cmp;
                        sample_steps = steps;
                        if (stepping)
                            steps++;
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
