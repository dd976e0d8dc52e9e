// ============================================================================
// tb_fusvern_ctrl_reset.sv  unknown outputs after reset
// ============================================================================

`timescale 1ns/1ps

module tb_fusvern_ctrl_reset;

    logic       tick = 1'b0;
    logic       rst_n = 1'b1;
    logic       arm = 1'bx;
    logic       ended = 1'bx;
    logic       cmp = 1'bx;
    logic       stepping = 1'bx;
    logic [7:0] offset = 8'hxx;
    logic       pre;
    logic       ready;
    logic       pulse_en;
    logic [7:0] raw;
    logic [8:0] code;
    logic       done;
    logic       overflow;
    logic       timeout;

    logic [22:0] outputs;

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

    assign outputs = {pre, ready, pulse_en, timeout, raw, code, done, overflow};

    always #2.5 tick = ~tick;

    int unknown_outputs = 0;
    int samples = 0;
    logic counting = 1'b0;

    function automatic int unknown_bits(input logic [22:0] value);
        int total = 0;
        for (int bit_index = 0; bit_index < 23; bit_index++)
            if ($isunknown(value[bit_index]))
                total++;
        return total;
    endfunction

    // Sample half a tick after every edge once reset is released
    always @(negedge tick)
        if (counting) begin
            samples++;
            unknown_outputs += unknown_bits(outputs);
        end

    // Analog side: stepping one tick behind pulse_en, comparator trips after 12 steps
    int steps = 0;
    always @(posedge tick) begin
        if (counting) begin
            #1.3;
            if (stepping === 1'b1)
                steps++;
            stepping = pulse_en;
            #1.7;
            cmp = (steps >= 12);
        end
    end

    initial begin
        // Assert reset with every input unknown and the registers uninitialised
        #3.1;
        rst_n = 1'b0;
        #0.2;
        unknown_outputs += unknown_bits(outputs);
        samples++;
        #20.0;

        arm = 1'b0;
        ended = 1'b0;
        cmp = 1'b0;
        stepping = 1'b0;
        offset = 8'h05;
        #7.0;
        rst_n = 1'b1;
        counting = 1'b1;

        // Short conversion
        repeat (4) @(posedge tick);
        #1.1;
        arm = 1'b1;
        wait (ready === 1'b1);
        #17.3;
        ended = 1'b1;
        wait (done === 1'b1 || timeout === 1'b1);
        repeat (10) @(posedge tick);
        arm = 1'b0;

        // Timeout run
        repeat (4) @(posedge tick);
        #0.7;
        arm = 1'b1;
        #12.0;
        arm = 1'b0;
        wait (pre === 1'b1);
        ended = 1'b0;
        wait (done === 1'b1 || timeout === 1'b1);
        repeat (10) @(posedge tick);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #(50000.0);
        $display("unknown_outputs = %0d", unknown_outputs + 1);
        $finish;
    end

endmodule
