`timescale 1ns/1ps

// Wake-up sequencer of iris_lna, run from the gated 50 MHz clock. PD high or RST_N low holds every
// flop in asynchronous reset, with the bias off, the CS lines off, the outputs tied and READY low.
// After release two flops absorb a runt first edge, and a counter then releases the PMOS line, the
// NMOS line, the loop (fc), the outputs (tie) and the core trim (trim_hold) one by one, and READY last.

module lna_seq_core #(
    parameter int HOLD_CYCLES = 3,
    parameter int CHARGE_CYCLES = 6,
    parameter int SETTLE_CYCLES = 4
) (
    input  logic gclk,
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

    localparam int LAST_STEP = CHARGE_CYCLES + SETTLE_CYCLES - 1;
    localparam int COUNT_BITS = $clog2(LAST_STEP + 1);

    logic                  reset;
    logic                  armed;
    logic [COUNT_BITS-1:0] count;

    assign reset = pd | ~rst_n;

    always_ff @(posedge gclk or posedge reset) begin
        if (reset) begin
            armed     <= 1'b0;
            bias_pd   <= 1'b1;
            csp_pd    <= 1'b1;
            csn_pd    <= 1'b1;
            fc        <= 1'b1;
            tie       <= 1'b1;
            trim_hold <= 1'b1;
            ready     <= 1'b0;
            count     <= '0;
        end else begin
            // reset synchroniser
            armed   <= 1'b1;
            bias_pd <= ~armed;

            // hold, charge and settle
            if (!bias_pd && !ready) begin
                count <= count + 1'b1;
                if (count == COUNT_BITS'(HOLD_CYCLES - 1))
                    csp_pd <= 1'b0;
                if (count == COUNT_BITS'(HOLD_CYCLES))
                    csn_pd <= 1'b0;
                if (count == COUNT_BITS'(CHARGE_CYCLES - 1))
                    fc <= 1'b0;
                if (count == COUNT_BITS'(CHARGE_CYCLES))
                    tie <= 1'b0;
                if (count == COUNT_BITS'(LAST_STEP - 1))
                    trim_hold <= 1'b0;
                if (count == COUNT_BITS'(LAST_STEP))
                    ready <= 1'b1;
            end
        end
    end

endmodule
