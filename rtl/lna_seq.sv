`timescale 1ns/1ps

// Sequencer behind the kit clock gate, which holds the internal clock low while pd is high
module lna_seq #(
    parameter int HOLD_CYCLES = 3,
    parameter int CHARGE_CYCLES = 6,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic bias_pd,
    output logic csp_pd,
    output logic csn_pd,
    output logic fc,
    output logic tie,
    output logic trim_hold,
    output logic ready
);

    logic gate;
    logic gclk;

    assign gate = ~pd;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (gate),
        .GCLK (gclk)
    );

    lna_seq_core #(
        .HOLD_CYCLES   (HOLD_CYCLES),
        .CHARGE_CYCLES (CHARGE_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES)
    ) core (
        .gclk      (gclk),
        .rst_n     (rst_n),
        .pd        (pd),
        .bias_pd   (bias_pd),
        .csp_pd    (csp_pd),
        .csn_pd    (csn_pd),
        .fc        (fc),
        .tie       (tie),
        .trim_hold (trim_hold),
        .ready     (ready)
    );

endmodule
