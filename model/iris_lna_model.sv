`timescale 1ns/1ps

// Complex-envelope model of iris_lna. The RFIN pin envelope, with the amplifier's own input-referred
// noise added, passes a soft limiter whose third-order term gives the measured IIP3, then the
// small-signal gain at the carrier, read from a table of AC points, then a limit on the output swing
// that sets the compression measured with a large tone. The real sequencer steps the bias:
// the differential output is zero until the outputs are untied, then rises to full gain with the
// settling time that the block simulation gave, and settled marks the end of that settling.
module iris_lna_model (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  real  rfin_re,
    input  real  rfin_im,
    output real  out_re,
    output real  out_im,
    output logic ready,
    output logic settled
);

    localparam real SAMPLE_NS = 0.25;
    localparam int POINTS_MAX = 64;
    localparam real PI = 3.14159265358979;

    // set by the testbench
    real carrier_hz = 1.0e9;
    bit  noise_on = 1'b1;

    // Parameters come from +model_params=FILE, which benches/model/model.tcl writes at each corner.
    // Without it the model is a flat 18.5 dB amplifier with the gain, IIP3, swing, wake-up timing and
    // current of the model bench's run at tt (signoff sim signoff/iris_lna.toml model --corner tt).
    int  points = 2;
    real table_hz [POINTS_MAX];
    real gain_re [POINTS_MAX];
    real gain_im [POINTS_MAX];
    real match_re [POINTS_MAX];
    real match_im [POINTS_MAX];
    real noise_v2hz [POINTS_MAX];
    real iip3_pin_v = 0.735;
    real swing_v = 1.04;
    int  settle_step = 4;
    real settle_after_ns = 11.3;
    real active_ma = 8.65;
    int  seed = 1;

    // sequencer
    logic bias_pd;
    logic csp_pd;
    logic csn_pd;
    logic fc;
    logic tie;
    logic trim_hold;

    lna_seq sequencer (
        .clk       (clk),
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

    // step times, in the order the sequencer releases them
    logic [5:0] steps;
    real        step_ns [6];

    assign steps = {trim_hold, tie, fc, csn_pd, csp_pd, bias_pd};

    always @(negedge bias_pd) step_ns[0] = $realtime;
    always @(negedge csp_pd) step_ns[1] = $realtime;
    always @(negedge csn_pd) step_ns[2] = $realtime;
    always @(negedge fc) step_ns[3] = $realtime;
    always @(negedge tie) step_ns[4] = $realtime;
    always @(negedge trim_hold) step_ns[5] = $realtime;

    // parameter file
    initial begin : load
        string path;
        int file;
        int count;
        reg [8*32-1:0] key;
        reg [8*256-1:0] rest;
        real values [5];

        table_hz[0] = 0.3e9;
        table_hz[1] = 2.2e9;
        for (int k = 0; k < 2; k++) begin
            gain_re[k] = 8.41;
            gain_im[k] = 0.0;
            match_re[k] = 0.5;
            match_im[k] = 0.0;
            noise_v2hz[k] = 2.3e-19;
        end

        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0)
                $fatal(1, "model: cannot open %0s", path);
            points = 0;
            while (!$feof(file)) begin
                count = $fscanf(file, "%s", key);
                if (count != 1)
                    break;
                case (key)
                    "#": count = $fgets(rest, file) >= 0;
                    "point": begin
                        if (points == POINTS_MAX)
                            $fatal(1, "model: more than %0d points", POINTS_MAX);
                        count = $fscanf(file, "%f %f %f %f %f %f", table_hz[points], gain_re[points],
                                        gain_im[points], match_re[points], match_im[points],
                                        noise_v2hz[points]);
                        if (count != 6)
                            $fatal(1, "model: short point line in %0s", path);
                        if (points > 0 && table_hz[points] <= table_hz[points-1])
                            $fatal(1, "model: points out of order in %0s", path);
                        points++;
                    end
                    "iip3_pin_v": count = $fscanf(file, "%f", iip3_pin_v);
                    "swing_v": count = $fscanf(file, "%f", swing_v);
                    "settle_step": count = $fscanf(file, "%d", settle_step);
                    "settle_after_ns": count = $fscanf(file, "%f", settle_after_ns);
                    "active_ma": count = $fscanf(file, "%f", active_ma);
                    "seed": count = $fscanf(file, "%d", seed);
                    default: $fatal(1, "model: unknown key %0s in %0s", key, path);
                endcase
                if (count != 1 && key != "point")
                    $fatal(1, "model: no value for %0s in %0s", key, path);
            end
            $fclose(file);
            if (points < 2 || iip3_pin_v <= 0 || swing_v < 0 || settle_step < 0 || settle_step > 5)
                $fatal(1, "model: incomplete parameters in %0s", path);
        end
    end

    // table look-up at the carrier, linear in magnitude and in phase
    function automatic int segment(real frequency);
        if (frequency < table_hz[0] || frequency > table_hz[points-1])
            $fatal(1, "model: carrier %g Hz outside %g to %g Hz", frequency, table_hz[0],
                   table_hz[points-1]);
        for (int k = 1; k < points; k++)
            if (frequency <= table_hz[k])
                return k - 1;
        return points - 2;
    endfunction

    // where a frequency lies between point k and the next, from 0 to 1
    function automatic real share_in(real frequency, int k);
        return (frequency - table_hz[k]) / (table_hz[k+1] - table_hz[k]);
    endfunction

    task automatic gain_at(input real frequency, output real out_re, output real out_im);
        int k;
        real share, magnitude, phase, step;
        k = segment(frequency);
        share = share_in(frequency, k);
        magnitude = (1 - share) * $hypot(gain_re[k], gain_im[k])
                    + share * $hypot(gain_re[k+1], gain_im[k+1]);
        step = $atan2(gain_im[k+1], gain_re[k+1]) - $atan2(gain_im[k], gain_re[k]);
        if (step > PI)
            step -= 2 * PI;
        if (step < -PI)
            step += 2 * PI;
        phase = $atan2(gain_im[k], gain_re[k]) + share * step;
        out_re = magnitude * $cos(phase);
        out_im = magnitude * $sin(phase);
    endtask

    // magnitude of the pin over the source EMF through the bench's fixture, for testbenches that
    // state a level in dBm
    function automatic real match_at(real frequency);
        int k;
        real share;
        k = segment(frequency);
        share = share_in(frequency, k);
        return (1 - share) * $hypot(match_re[k], match_im[k]) + share * $hypot(match_re[k+1], match_im[k+1]);
    endfunction

    function automatic real noise_at(real frequency);
        int k;
        real share;
        k = segment(frequency);
        share = share_in(frequency, k);
        return (1 - share) * noise_v2hz[k] + share * noise_v2hz[k+1];
    endfunction

    // Box-Muller on the fixed seed
    function automatic real gaussian();
        real first, second;
        first = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        second = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
    endfunction

    // gain factor while the bias settles
    function automatic real wake_share(real now);
        real tau;
        if (steps != 6'b0 || pd || !rst_n)
            return 0.0;
        tau = (step_ns[settle_step] + settle_after_ns - step_ns[4]) / $ln(1.0 / 0.03);
        if (tau < SAMPLE_NS)
            tau = SAMPLE_NS;
        return 1.0 - $exp(-(now - step_ns[4]) / tau);
    endfunction

    // envelope, one sample every SAMPLE_NS
    real supply_ma = 0.0;

    initial begin : envelope
        real in_re, in_im, sigma, squeeze, scale, h_re, h_im, share;
        out_re = 0.0;
        out_im = 0.0;
        settled = 1'b0;
        forever begin
            #(SAMPLE_NS);
            in_re = rfin_re;
            in_im = rfin_im;
            if (noise_on) begin
                // per-quadrature variance N0 fs for a one-sided density N0
                sigma = $sqrt(noise_at(carrier_hz) * 1.0e9 / SAMPLE_NS);
                in_re += sigma * gaussian();
                in_im += sigma * gaussian();
            end

            // y = x / sqrt(1 + |x|^2 / As^2) has IIP3 amplitude sqrt(2) As
            squeeze = 1.0 / $sqrt(1.0 + 2.0 * (in_re * in_re + in_im * in_im) / (iip3_pin_v * iip3_pin_v));
            gain_at(carrier_hz, h_re, h_im);
            share = wake_share($realtime);
            scale = share * squeeze;
            out_re = scale * (h_re * in_re - h_im * in_im);
            out_im = scale * (h_re * in_im + h_im * in_re);

            // The output swing limit, z / (1 + (|z| / swing_v)^6)^(1/6), starts at the seventh order,
            // so it sets compression and leaves the IIP3 at -30 dBm tones alone. Zero means no limit
            // was measured.
            if (swing_v > 0) begin
                scale = (1.0 + ((out_re * out_re + out_im * out_im) / (swing_v * swing_v)) ** 3) ** (-1.0 / 6.0);
                out_re *= scale;
                out_im *= scale;
            end

            settled = !steps[settle_step] && rst_n && !pd
                      && $realtime >= step_ns[settle_step] + settle_after_ns;
            supply_ma = bias_pd ? 0.0 : active_ma;
        end
    end

endmodule
