// ============================================================================
// fusvern_clock_gate_sky130.sv  the clock gate on the kit's integrated cell
// ============================================================================
// Read after fusvern_ctrl.sv in synthesis, in place of its behavioural
// fusvern_clock_gate. The kit's dlclkp holds the latch and the AND of that
// model in one cell, at the strength that DRIVE names.

`timescale 1ns/1ps

module fusvern_clock_gate #(
    parameter int DRIVE = 1
) (
    input  logic tick,
    input  logic enable,
    output logic gated
);

    generate
        if (DRIVE == 4) begin : drive4
            sky130_fd_sc_hd__dlclkp_4 cell (.CLK(tick), .GATE(enable), .GCLK(gated));
        end else if (DRIVE == 2) begin : drive2
            sky130_fd_sc_hd__dlclkp_2 cell (.CLK(tick), .GATE(enable), .GCLK(gated));
        end else begin : drive1
            sky130_fd_sc_hd__dlclkp_1 cell (.CLK(tick), .GATE(enable), .GCLK(gated));
        end
    endgenerate

endmodule
