`timescale 1ns/1ps

// d_cosim view of lna_seq_core, with its default step counts, one input and one output vector,
// first SPICE node on the MSB
module lna_seq_cosim (
    input  logic [2:0] inputs,
    output logic [6:0] outputs
);

    logic bias_pd;
    logic csp_pd;
    logic csn_pd;
    logic fc;
    logic tie;
    logic trim_hold;
    logic ready;

    lna_seq_core core (
        .gclk      (inputs[2]),
        .rst_n     (inputs[1]),
        .pd        (inputs[0]),
        .bias_pd   (bias_pd),
        .csp_pd    (csp_pd),
        .csn_pd    (csn_pd),
        .fc        (fc),
        .tie       (tie),
        .trim_hold (trim_hold),
        .ready     (ready)
    );

    // Every output but ready leaves inverted, and the netlist inverts it back on the d_cosim port.
    // The cosim outputs read zero until Icarus first answers, so this keeps them high at the
    // operating point, as they are in reset.
    assign outputs = {~bias_pd, ~csp_pd, ~csn_pd, ~fc, ~tie, ~trim_hold, ready};

endmodule
