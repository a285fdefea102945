`timescale 1ns/1ps

// Wake-up sequencer of iris_lna, run from the gated 50 MHz clock.
// PD high or RST_N low holds every flop in asynchronous reset, with the bias off, the CS pair held
// off, the fast-charge switches closed and READY low. After release, two flops absorb a runt first
// clock edge, then a counter walks the charge and settle steps and raises READY. The CS pair stays
// off for the first HOLD_CYCLES of charge, while the CG stage brings RFIN and the DC block to their
// level, so that RFIN's rise cannot couple into the CS gates. The core trim path is held on the
// replica (trim_hold) for one cycle after the fast-charge switches open, so that it starts from the
// settled replica loop. The second synchroniser flop is the bias_pd register itself,
// so the bias comes up one cycle earlier than a separate output register would allow.

module lna_seq_core #(
    parameter int HOLD_CYCLES = 3,
    parameter int CHARGE_CYCLES = 5,
    parameter int SETTLE_CYCLES = 5
) (
    input  logic gclk,
    input  logic rst_n,
    input  logic pd,
    output logic bias_pd,
    output logic cs_pd,
    output logic fc,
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
            armed   <= 1'b0;
            bias_pd <= 1'b1;
            cs_pd   <= 1'b1;
            fc        <= 1'b1;
            trim_hold <= 1'b1;
            ready   <= 1'b0;
            count   <= '0;
        end else begin
            // reset synchroniser
            armed   <= 1'b1;
            bias_pd <= ~armed;

            // hold, charge and settle
            if (!bias_pd && !ready) begin
                count <= count + 1'b1;
                if (count == COUNT_BITS'(HOLD_CYCLES - 1))
                    cs_pd <= 1'b0;
                if (count == COUNT_BITS'(CHARGE_CYCLES - 1))
                    fc <= 1'b0;
                if (count == COUNT_BITS'(CHARGE_CYCLES))
                    trim_hold <= 1'b0;
                if (count == COUNT_BITS'(LAST_STEP))
                    ready <= 1'b1;
            end
        end
    end

endmodule
