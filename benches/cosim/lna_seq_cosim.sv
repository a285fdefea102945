`timescale 1ns/1ps

// d_cosim view of lna_seq_core, with its default step counts, one input and one output vector,
// first SPICE node on the MSB
module lna_seq_cosim (
    input  logic [2:0] inputs,
    output logic [4:0] outputs
);

    logic bias_pd;
    logic cs_pd;
    logic fc;
    logic trim_hold;
    logic ready;

    lna_seq_core core (
        .gclk    (inputs[2]),
        .rst_n   (inputs[1]),
        .pd      (inputs[0]),
        .bias_pd (bias_pd),
        .cs_pd   (cs_pd),
        .fc        (fc),
        .trim_hold (trim_hold),
        .ready   (ready)
    );

    // bias_pd, cs_pd, fc and trim_hold leave inverted, and the netlist inverts them back on the d_cosim
    // port. The cosim outputs read zero until Icarus first answers, so this keeps all four high at
    // the operating point, as they are in reset.
    assign outputs = {~bias_pd, ~cs_pd, ~fc, ~trim_hold, ready};

endmodule
