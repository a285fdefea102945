`timescale 1ns/1ps

// Self-checking testbench of the wake-up sequencer inside the macro model, with the reset test
module seq_tb;

    localparam realtime HALF_PERIOD = 10.0;
    localparam realtime WAKE_LIMIT = 300.0;
    localparam realtime WAKE_WAIT = 340.0;
    localparam int STEPS = 7;

    logic clk;
    logic rst_n;
    logic pd;
    real  rfin_re;
    real  rfin_im;
    real  out_re;
    real  out_im;
    logic ready;
    logic settled;

    iris_lna_model dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .rfin_re (rfin_re),
        .rfin_im (rfin_im),
        .out_re  (out_re),
        .out_im  (out_im),
        .ready   (ready),
        .settled (settled)
    );

    // Wake-up progress as a thermometer code, bit i set once step i is done
    logic [STEPS-1:0] progress;
    assign progress = {ready, ~dut.sequencer.trim_hold, ~dut.sequencer.tie, ~dut.sequencer.fc,
                       ~dut.sequencer.csn_pd, ~dut.sequencer.csp_pd, ~dut.sequencer.bias_pd};

    function automatic string step_name(int step);
        case (step)
            0: return "bias_pd fall";
            1: return "csp_pd fall";
            2: return "csn_pd fall";
            3: return "fc fall";
            4: return "tie fall";
            5: return "trim_hold fall";
            6: return "READY rise";
            default: return "no step";
        endcase
    endfunction

    // Internal clock edge on which each step is due, counted from release
    function automatic int due_edge(int step);
        int hold;
        int charge;
        int settle;
        hold = dut.sequencer.HOLD_CYCLES;
        charge = dut.sequencer.CHARGE_CYCLES;
        settle = dut.sequencer.SETTLE_CYCLES;
        case (step)
            0: return 2;
            1: return 2 + hold;
            2: return 3 + hold;
            3: return 2 + charge;
            4: return 3 + charge;
            5: return 1 + charge + settle;
            default: return 2 + charge + settle;
        endcase
    endfunction

    // Failure counts
    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(string what);
        failures++;
        $display("FAIL at %t: %s", $realtime, what);
    endtask

    // Clock, started after the reset test has set PD and RST_N
    initial begin
        #2;
        clk = 1'b0;
        forever #(HALF_PERIOD) clk = ~clk;
    end

    // Release tracking
    logic    released;
    realtime release_time = 0.0;
    int      edges = 0;
    int      done_steps = 0;
    int      last_step_edge = 0;

    assign released = (pd === 1'b0) && (rst_n === 1'b1);

    always @(posedge released) begin
        release_time = $realtime;
        edges = 0;
        done_steps = 0;
        last_step_edge = 0;
    end

    always @(posedge dut.sequencer.gclk)
        if (released)
            edges++;

    // Reset state within 1 ps of PD rising or RST_N falling
    always @(negedge released) begin
        #0.001;
        if (progress !== '0)
            fail($sformatf("outputs %b one ps after entering reset, expected all in reset state", progress));
    end

    // Order and timing of the steps
    logic [STEPS-1:0] previous;

    always @(progress) begin
        if (!released) begin
            for (int step = 0; step < STEPS; step++)
                if (previous[step] === 1'b0 && progress[step] !== 1'b0)
                    fail($sformatf("outputs went from %b to %b during reset", previous, progress));
        end else if (done_steps == STEPS) begin
            fail($sformatf("outputs went from %b to %b after READY", previous, progress));
        end else if (progress !== STEPS'((1 << (done_steps + 1)) - 1)) begin
            fail($sformatf("outputs went from %b to %b, expected %s next", previous, progress,
                           step_name(done_steps)));
            // Pick up again after the steps that are in order, so that a single slip is not reported at
            // every later step.
            done_steps = 0;
            while (done_steps < STEPS && progress[done_steps] === 1'b1)
                done_steps++;
            last_step_edge = edges;
        end else begin
            if (edges == last_step_edge)
                fail($sformatf("%s on the same clock edge as the step before", step_name(done_steps)));
            if (edges != due_edge(done_steps))
                fail($sformatf("%s on internal clock edge %0d after release, expected edge %0d",
                               step_name(done_steps), edges, due_edge(done_steps)));
            last_step_edge = edges;
            done_steps++;
        end
        previous = progress;
    end

    // READY after settling and within the wake-up limit
    always @(posedge ready) begin
        if (released) begin
            if (settled !== 1'b1)
                fail($sformatf("READY rose with settled = %b", settled));
            if ($realtime - release_time > WAKE_LIMIT)
                fail($sformatf("READY rose %.3f ns after release, limit %.0f ns", $realtime - release_time,
                               WAKE_LIMIT));
        end
    end

    // Internal clock stopped in power-down
    // A gclk rise with PD high is allowed only within the CLK half period in which PD rose, which ends at
    // the next CLK edge of either sense, because the clock-gate latch may still pass an edge until then.
    realtime gate_deadline = 0.0;

    always @(posedge pd) begin
        gate_deadline = 1.0e12;
        @(clk);
        gate_deadline = $realtime;
    end

    always @(posedge dut.sequencer.gclk)
        if (pd === 1'b1 && $realtime > gate_deadline)
            fail($sformatf("internal clock rose with PD high since %.3f ns", gate_deadline));

    // No runt pulse on the internal clock
    realtime gclk_change = -1.0;

    always @(dut.sequencer.gclk) begin
        if (gclk_change >= 0.0 && (dut.sequencer.gclk === 1'b0 || dut.sequencer.gclk === 1'b1)
                && $realtime - gclk_change < HALF_PERIOD - 0.001)
            fail($sformatf("internal clock pulse of %.3f ns", $realtime - gclk_change));
        gclk_change = (dut.sequencer.gclk === 1'b0 || dut.sequencer.gclk === 1'b1) ? $realtime : -1.0;
    end

    // Reset test
    task automatic count_unknown(string condition);
        logic [11:0] level;
        string names [12];
        level = {dut.sequencer.bias_pd, dut.sequencer.csp_pd, dut.sequencer.csn_pd, dut.sequencer.fc,
                 dut.sequencer.tie, dut.sequencer.trim_hold, dut.sequencer.ready, dut.sequencer.gclk,
                 ready, settled, 1'b0, 1'b0};
        names = '{"bias_pd", "csp_pd", "csn_pd", "fc", "tie", "trim_hold", "sequencer ready", "gclk",
                  "READY", "settled", "out_re", "out_im"};
        if (out_re != out_re)
            level[1] = 1'bx;
        if (out_im != out_im)
            level[0] = 1'bx;
        for (int bit_index = 11; bit_index >= 0; bit_index--) begin
            if ($isunknown(level[bit_index])) begin
                unknown_outputs++;
                $display("UNKNOWN at %t: %s is %b with %s", $realtime, names[11 - bit_index], level[bit_index],
                         condition);
            end
        end
    endtask

    // Stimulus helpers
    task automatic release_pd_at(realtime phase);
        @(posedge clk);
        #(phase);
        pd = 1'b0;
    endtask

    task automatic wait_steps(int count);
        for (int tick = 0; tick < 400 && !(released && done_steps >= count); tick++)
            #1;
        if (done_steps < count)
            fail($sformatf("%s not seen within 400 ns of release", step_name(count - 1)));
    endtask

    task automatic expect_wake(string what);
        #(WAKE_WAIT);
        if (done_steps != STEPS)
            fail($sformatf("%s: wake-up stopped after %0d of %0d steps", what, done_steps, STEPS));
    endtask

    task automatic power_down(realtime hold);
        pd = 1'b1;
        #(hold);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        rfin_re = 1.0e-3;
        rfin_im = 0.0;

        // everything starts unknown
        #1;
        pd = 1'b1;
        rst_n = 1'b0;
        #45;
        count_unknown("PD high and RST_N low");
        pd = 1'b0;
        #65;
        count_unknown("PD low and RST_N low");

        // first wake-up, released by RST_N
        #3;
        rst_n = 1'b1;
        expect_wake("release by RST_N");

        // PD released at ten phases against CLK
        for (int phase = 0; phase < 10; phase++) begin
            realtime offset;
            offset = phase < 8 ? 1.25 + 2.5 * phase : (phase == 8 ? 0.05 : 2.0 * HALF_PERIOD - 0.05);
            power_down(60.0);
            release_pd_at(offset);
            expect_wake($sformatf("PD released %.2f ns after a CLK rise", offset));
        end

        // PD asserted after each step, then a full wake-up
        for (int step = 1; step <= STEPS; step++) begin
            power_down(60.0);
            release_pd_at(7.5);
            wait_steps(step);
            #3;
            power_down(60.0);
            release_pd_at(12.5);
            expect_wake($sformatf("PD asserted after %s", step_name(step - 1)));
        end

        // RST_N pulsed low after each step
        for (int step = 1; step <= STEPS; step++) begin
            power_down(60.0);
            release_pd_at(7.5);
            wait_steps(step);
            #3;
            rst_n = 1'b0;
            #(step % 2 ? 7.0 : 31.0);
            rst_n = 1'b1;
            expect_wake($sformatf("RST_N pulsed after %s", step_name(step - 1)));
        end

        // RST_N pulsed while PD is high
        power_down(30.0);
        rst_n = 1'b0;
        #20;
        rst_n = 1'b1;
        #30;
        release_pd_at(3.0);
        expect_wake("RST_N pulsed in power-down");

        // long power-down with CLK running
        power_down(2000.0);
        release_pd_at(17.0);
        expect_wake("after a 2 us power-down");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
