// ============================================================================
// fusvern_ctrl_cosim.sv  controller with one input and one output vector
// ============================================================================

`timescale 1ns/1ps

// d_cosim maps the first node of each bracketed list to the most significant
// bit, so the concatenations below read in the order of the bridge node lists.
module fusvern_ctrl_cosim (
    input  logic [13:0] digital_in,
    output logic [22:0] digital_out
);

    logic       tick;
    logic       rst_n;
    logic       arm;
    logic       ended;
    logic       cmp;
    logic       stepping;
    logic [7:0] offset;

    logic       pre;
    logic       ready;
    logic       pulse_en;
    logic       timeout;
    logic [7:0] raw;
    logic [8:0] code;
    logic       done;
    logic       overflow;

    assign {tick, rst_n, arm, ended, cmp, stepping, offset} = digital_in;

    assign digital_out = {pre, ready, pulse_en, timeout, raw, code, done, overflow};

    fusvern_ctrl ctrl (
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

endmodule
