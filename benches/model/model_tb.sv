`timescale 1ns/1ps

// Runs of the iris_lna model for benches/model/model.tcl, chosen by +mode
module model_tb;

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real SOURCE_OHMS = 50.0;
    localparam real RELEASE_NS = 30.45;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    real  rfin_re = 0.0;
    real  rfin_im = 0.0;
    real  out_re;
    real  out_im;
    logic ready;
    logic settled;

    iris_lna_model dut (.*);

    // 50 MHz, rising at 10 ns + k 20 ns as in the transistor benches
    initial begin
        #10 forever begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
    end

    // Input tones are offsets from the carrier, in Hz, each of pin amplitude in volts.
    real tone_hz [2];
    real tone_v [2];
    int  tones = 0;

    always #(0.25) begin
        real t;
        t = $realtime * 1.0e-9;
        rfin_re = 0.0;
        rfin_im = 0.0;
        for (int k = 0; k < tones; k++) begin
            rfin_re += tone_v[k] * $cos(2.0 * PI * tone_hz[k] * t);
            rfin_im += tone_v[k] * $sin(2.0 * PI * tone_hz[k] * t);
        end
    end

    // amplitude of the output at an offset, over whole samples from start_ns for length_ns
    task automatic measure_tone(input real offset_hz, input real length_ns, output real amplitude);
        real sum_re, sum_im, t, c, s;
        int count;
        sum_re = 0.0;
        sum_im = 0.0;
        count = 0;
        repeat (int'(length_ns / 0.25)) begin
            #(0.25);
            t = $realtime * 1.0e-9;
            c = $cos(2.0 * PI * offset_hz * t);
            s = $sin(2.0 * PI * offset_hz * t);
            sum_re += out_re * c + out_im * s;
            sum_im += out_im * c - out_re * s;
            count++;
        end
        amplitude = $hypot(sum_re, sum_im) / count;
    endtask

    task automatic wake;
        #(RELEASE_NS - $realtime);
        pd = 1'b0;
        wait (settled && ready);
        #50;
    endtask

    // open-circuit amplitude of a 50 ohm source of this available power
    function automatic real emf(real dbm);
        return $sqrt(8.0 * SOURCE_OHMS * 10.0 ** ((dbm - 30.0) / 10.0));
    endfunction

    function automatic real db(real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    real release_ns;
    real value;
    real amplitude;
    real fund [2];
    real im3 [2];
    reg [8*16-1:0] mode;

    // PD rises after time 0, so the sequencer's asynchronous reset sees an edge
    initial #1 pd = 1'b1;

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_tb: no +mode");

        case (mode)
            // step edges after the release, for the transistor wake-up block run
            "schedule": begin
                #(RELEASE_NS - $realtime);
                pd = 1'b0;
                fork
                    @(negedge dut.bias_pd) $display("step bias_pd %.4f", $realtime);
                    @(negedge dut.csp_pd) $display("step csp_pd %.4f", $realtime);
                    @(negedge dut.csn_pd) $display("step csn_pd %.4f", $realtime);
                    @(negedge dut.fc) $display("step fc %.4f", $realtime);
                    @(negedge dut.tie) $display("step tie %.4f", $realtime);
                    @(negedge dut.trim_hold) $display("step trim_hold %.4f", $realtime);
                    @(posedge ready) $display("step ready %.4f", $realtime);
                join
                $display("release %.4f", RELEASE_NS);
            end

            // one tone at the carrier
            "gain": begin
                if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("carrier=%f", value))
                    $fatal(1, "model_tb: gain needs +amplitude and +carrier");
                dut.carrier_hz = value;
                tone_hz[0] = 0.0;
                tone_v[0] = amplitude;
                tones = 1;
                wake();
                measure_tone(0.0, 100.0, value);
                $display("model_gain_db = %.6g", db(value / amplitude));
            end

            // output noise with no input, referred to a 50 ohm source through the match
            "noise": begin
                real power, match;
                if (!$value$plusargs("carrier=%f", value) || !$value$plusargs("match=%f", match))
                    $fatal(1, "model_tb: noise needs +carrier and +match");
                dut.carrier_hz = value;
                wake();
                power = 0.0;
                repeat (40000) begin
                    #(0.25);
                    power += out_re * out_re + out_im * out_im;
                end
                power /= 40000;
                begin
                    real h_re, h_im, gain2, added, source;
                    dut.gain_at(value, h_re, h_im);
                    gain2 = h_re * h_re + h_im * h_im;
                    // E|y|^2 = 2 N0 fs for a one-sided density N0
                    added = power / (2.0 * 4.0e9) / gain2;
                    source = 4.0 * BOLTZMANN * 290.0 * SOURCE_OHMS * match * match;
                    $display("model_nf_db = %.6g", 10.0 * $log10(1.0 + added / source));
                end
            end

            // two tones 100 MHz apart around the carrier, each of +amplitude at the pin
            "twotone": begin
                real pin_dbm;
                real carrier;
                if (!$value$plusargs("amplitude=%f", value) || !$value$plusargs("carrier=%f", carrier)
                        || !$value$plusargs("pin_dbm=%f", pin_dbm))
                    $fatal(1, "model_tb: twotone needs +amplitude, +carrier and +pin_dbm");
                dut.carrier_hz = carrier;
                tone_hz[0] = -50.0e6;
                tone_hz[1] = 50.0e6;
                tone_v[0] = value;
                tone_v[1] = value;
                tones = 2;
                dut.noise_on = 1'b0;
                wake();
                // 200 ns holds whole periods of every product
                measure_tone(-50.0e6, 200.0, fund[0]);
                measure_tone(50.0e6, 200.0, fund[1]);
                measure_tone(-150.0e6, 200.0, im3[0]);
                measure_tone(150.0e6, 200.0, im3[1]);
                $display("model_iip3_dbm = %.6g",
                         pin_dbm + 0.5 * (db(fund[0] / im3[0]) < db(fund[1] / im3[1])
                                          ? db(fund[0] / im3[0]) : db(fund[1] / im3[1])));
            end

            // READY and settling after release
            "wake": begin
                #(RELEASE_NS - $realtime);
                pd = 1'b0;
                release_ns = $realtime;
                fork
                    begin
                        @(posedge settled);
                        $display("model_settle_ns = %.6g", $realtime - release_ns);
                    end
                    begin
                        @(posedge ready);
                        $display("model_ready_ns = %.6g", $realtime - release_ns);
                    end
                join
            end

            // IIP3 over the band at -30 dBm a tone, carriers +first to +last in +step (Hz)
            "band": begin
                real first, last, step, carrier, match, low, high;
                if (!$value$plusargs("first=%f", first) || !$value$plusargs("last=%f", last)
                        || !$value$plusargs("step=%f", step) || step <= 0)
                    $fatal(1, "model_tb: band needs +first, +last and +step");
                tone_hz[0] = -50.0e6;
                tone_hz[1] = 50.0e6;
                tones = 2;
                dut.noise_on = 1'b0;
                wake();
                for (carrier = first; carrier <= last + 1.0; carrier += step) begin
                    dut.carrier_hz = carrier;
                    match = dut.match_at(carrier);
                    tone_v[0] = emf(-30.0) * match;
                    tone_v[1] = tone_v[0];
                    #20;
                    measure_tone(-50.0e6, 200.0, fund[0]);
                    measure_tone(50.0e6, 200.0, fund[1]);
                    measure_tone(-150.0e6, 200.0, im3[0]);
                    measure_tone(150.0e6, 200.0, im3[1]);
                    low = -30.0 + 0.5 * db(fund[0] / im3[0]);
                    high = -30.0 + 0.5 * db(fund[1] / im3[1]);
                    $display("band %.6e %.4f %.4f", carrier, low, high);
                end
            end

            // gain at the carrier against the available input power, +first to +last in +step (dBm)
            "compression": begin
                real first, last, step, carrier, level, match;
                if (!$value$plusargs("first=%f", first) || !$value$plusargs("last=%f", last)
                        || !$value$plusargs("step=%f", step) || !$value$plusargs("carrier=%f", carrier)
                        || step <= 0)
                    $fatal(1, "model_tb: compression needs +first, +last, +step and +carrier");
                dut.carrier_hz = carrier;
                match = dut.match_at(carrier);
                tone_hz[0] = 0.0;
                tones = 1;
                dut.noise_on = 1'b0;
                wake();
                for (level = first; level <= last + 1e-6; level += step) begin
                    tone_v[0] = emf(level) * match;
                    #2;
                    measure_tone(0.0, 10.0, value);
                    $display("compression %.3f %.6e %.4f", level, tone_v[0], db(value / tone_v[0]));
                end
            end

            default: $fatal(1, "model_tb: unknown mode %0s", mode);
        endcase
        $finish;
    end

endmodule
