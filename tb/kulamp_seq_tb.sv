// kulamp_seq bench with the amplifier model

`timescale 1ns / 1ps

module kulamp_seq_tb;

    localparam real period_ns = 62.5;
    localparam int wake_cycles = 24;
    localparam real gate_delay_ns = 0.2;
    localparam real wake_min_ns = 1500.0;
    localparam real wake_max_ns = 1562.5;
    localparam real settle_band = 1.0e-3;
    localparam int random_events = 400;
    localparam int random_min_ready = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic en = 1'b0;
    logic ready;
    logic [1:0] gain = 2'b00;
    logic chop = 1'b0;
    real vdda = 1.8;
    real inp = 0.6;
    real out;

    kulamp_seq sequencer (
        .clk(clk),
        .rst_n(rst_n),
        .en(en),
        .ready(ready)
    );

    kulamp_model amplifier (
        .vdda(vdda),
        .inp(inp),
        .en(en),
        .gain(gain),
        .chop(chop),
        .out(out)
    );

    // Run the clock, rising at 31.25 ns + k * 62.5 ns
    always #(period_ns / 2.0) clk = ~clk;

    int failures = 0;
    int case_failures = 0;
    int ready_rises = 0;
    int expected_warnings = 0;
    logic chop_phase = 1'b0;

    // Reference of the set-up rule: en rising within 100 ns of a change of gain or chop draws a warning
    localparam real setting_setup_ns = 100.0;
    realtime setting_ns = -1.0e9;
    always @(gain or chop) setting_ns = $realtime;
    always @(posedge en) if ($realtime - setting_ns < setting_setup_ns) expected_warnings++;

    task automatic fail(input string message);
        failures++;
        case_failures++;
        $display("  error at %0.3f ns: %s", $realtime, message);
    endtask

    // Reference of the contract, counted from the edges in the bench
    int edges_since_release = 0;
    realtime first_edge_ns = 0.0;
    logic expected_ready;

    always @(negedge en or negedge rst_n) edges_since_release = 0;

    always @(posedge clk) begin
        if (en === 1'b1 && rst_n === 1'b1) begin
            if (edges_since_release == 0) first_edge_ns = $realtime;
            if (edges_since_release <= wake_cycles) edges_since_release++;
        end
    end

    assign expected_ready = (en === 1'b1) && (rst_n === 1'b1) && (edges_since_release > wake_cycles);

    // Compare ready with the reference a gate delay after either moves
    logic checking = 1'b0;

    always @(ready or expected_ready) begin
        #(gate_delay_ns);
        if (checking && ready !== expected_ready) begin
            fail($sformatf("ready is %b where the contract gives %b", ready, expected_ready));
        end
    end

    // Check the model's output at every rising edge of ready
    real target;

    always @(posedge ready) begin
        ready_rises++;
        target = (1 << gain) * inp;
        if (out < target * (1.0 - settle_band) || out > target * (1.0 + settle_band)) begin
            fail($sformatf("model output %0.6f V at ready, target %0.6f V (gain %0d)", out, target, 1 << gain));
        end
    end

    // Start a case from power-down with a gain and an input, at the present chop phase
    task automatic start_case(input string name, input int gain_code, input real input_v);
        $display("case %s at chop %0d: gain %0d, inp %0.3f V", name, chop_phase, 1 << gain_code, input_v);
        case_failures = 0;
        en = 1'b0;
        rst_n = 1'b1;
        gain = gain_code[1:0];
        chop = chop_phase;
        inp = input_v;
        repeat (3) @(posedge clk);
    endtask

    task automatic end_case(input string name);
        if (case_failures == 0) $display("case %s at chop %0d: passed", name, chop_phase);
        else $display("case %s at chop %0d: FAILED with %0d errors", name, chop_phase, case_failures);
        en = 1'b0;
        #(period_ns);
    endtask

    // Wait for ready to rise, or give up after a timeout
    task automatic wait_ready(input real timeout_ns, output realtime rise_ns);
        rise_ns = -1.0;
        fork
            begin
                @(posedge ready);
                rise_ns = $realtime;
            end
            #(timeout_ns);
        join_any
        disable fork;
    endtask

    // Check that ready rises exactly wake_cycles edges after the first edge past a release
    task automatic expect_ready(input realtime release_ns);
        realtime rise_ns;
        realtime expected_ns;
        wait_ready(wake_max_ns + period_ns, rise_ns);
        expected_ns = first_edge_ns + wake_cycles * period_ns;
        if (rise_ns < 0.0) begin
            fail("ready never rose");
        end else begin
            $display("  ready rose %0.3f ns after the release, %0d edges after the first edge that sampled it",
                     rise_ns - release_ns, $rtoi((rise_ns - first_edge_ns) / period_ns + 0.5));
            $display("  model output %0.6f V at ready, target %0.6f V", out, (1 << gain) * inp);
            if (rise_ns - expected_ns > gate_delay_ns || expected_ns - rise_ns > gate_delay_ns) begin
                fail($sformatf("ready rose at %0.3f ns, expected at %0.3f ns", rise_ns, expected_ns));
            end
            if (rise_ns - release_ns < wake_min_ns || rise_ns - release_ns > wake_max_ns) begin
                fail($sformatf("ready rose %0.3f ns after the release, outside %0.1f to %0.1f ns",
                               rise_ns - release_ns, wake_min_ns, wake_max_ns));
            end
        end
    endtask

    // Raise en at an offset from a clock edge, negative for before the next one
    task automatic enable_at(input real offset_ns, output realtime enable_ns);
        @(posedge clk);
        #(offset_ns < 0.0 ? period_ns + offset_ns : offset_ns);
        en = 1'b1;
        enable_ns = $realtime;
    endtask

    // Drop an input while ready is high and check that ready falls at once
    task automatic check_clear(input bit use_reset);
        string signal = use_reset ? "rst_n" : "en";
        @(posedge clk);
        #(period_ns * 0.37);
        if (ready !== 1'b1) fail("ready was not high before the drop");
        if (use_reset) rst_n = 1'b0;
        else en = 1'b0;
        #(gate_delay_ns);
        if (ready !== 1'b0) fail($sformatf("ready still %b a gate delay after the drop", ready));
        else $display("  ready fell within %0.1f ns of %s", gate_delay_ns, signal);
        #(period_ns * 2.0);
        rst_n = 1'b1;
    endtask

    // Draw from a fixed seed
    int seed = 24061;

    function automatic real random_ns(input real low_ns, input real high_ns);
        int unsigned draw;
        draw = $random(seed);
        return low_ns + (high_ns - low_ns) * (draw % 100000) / 100000.0;
    endfunction

    // Keep each random change at least 1 ns from a clock edge, where the synchroniser may take either edge
    task automatic wait_off_edge(input real delay_ns);
        real phase_ns;
        #(delay_ns);
        phase_ns = $realtime - period_ns / 2.0;
        phase_ns = phase_ns - period_ns * $floor(phase_ns / period_ns);
        if (phase_ns < 1.0) #(1.0 - phase_ns + 0.05);
        else if (phase_ns > period_ns - 1.0) #(period_ns - phase_ns + 1.05);
    endtask

    // Draw a gain and an input whose output stays within 0.15 to 1.2 V
    task automatic random_setting();
        int unsigned draw;
        real highest_v;
        draw = $random(seed);
        gain = draw[1:0];
        highest_v = 1.2 / (1 << gain);
        if (highest_v > 0.7) highest_v = 0.7;
        inp = random_ns(0.15, highest_v);
    endtask

    // Toggle en and rst_n at random times from a fixed seed
    task automatic random_timing();
        int unsigned draw;
        int rises_before;
        real wait_ns;
        rises_before = ready_rises;
        wait_off_edge(10.0);
        en = 1'b1;
        for (int event_index = 0; event_index < random_events; event_index++) begin
            draw = $random(seed);
            case (draw % 4)
                0: wait_ns = random_ns(2.0, 60.0);
                1: wait_ns = random_ns(60.0, 700.0);
                2: wait_ns = random_ns(700.0, 1500.0);
                default: wait_ns = random_ns(1500.0, 3000.0);
            endcase
            wait_off_edge(wait_ns);
            draw = $random(seed);
            case (draw % 10)
                0, 1, 2, 3, 4, 5: begin
                    en = ~en;
                    if (!en) random_setting();
                end
                6, 7, 8: rst_n = ~rst_n;
                default: begin
                    en = 1'b0;
                    wait_off_edge(random_ns(2.0, 40.0));
                    en = 1'b1;
                end
            endcase
        end
        wait_off_edge(wake_max_ns);
        $display("  %0d events, ready rose and the model was checked %0d times", random_events, ready_rises - rises_before);
        if (ready_rises - rises_before < random_min_ready) begin
            fail($sformatf("ready rose only %0d times, fewer than %0d", ready_rises - rises_before, random_min_ready));
        end
        rst_n = 1'b1;
    endtask

    // Change chop or gain while en is high, and expect one warning from the model for each change
    task automatic change_while_enabled(input string pin);
        int warnings_before;
        warnings_before = amplifier.setting_warnings;
        if (pin == "chop") chop = ~chop;
        else gain = gain + 2'b01;
        expected_warnings++;
        #(gate_delay_ns);
        if (amplifier.setting_warnings != warnings_before + 1) begin
            fail($sformatf("the model gave %0d warnings for a change of %s while en is high, expected 1",
                           amplifier.setting_warnings - warnings_before, pin));
        end
    endtask

    realtime release_ns;
    int rises_before;
    int warnings_before;

    initial begin
        // Watchdog, counted in simulated time
        #(5.0e6);
        $display("error: the bench ran past 5 ms of simulated time");
        $fatal(1, "watchdog");
    end

    initial begin
        $display("kulamp_seq bench, clock %0.1f ns, ready on edge %0d", period_ns, wake_cycles);

        // Power up under reset, then start comparing with the reference
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #5 rst_n = 1'b1;
        checking = 1'b1;

        // Run every case at chop 0, then at chop 1, setting chop only while en is low
        for (int phase = 0; phase < 2; phase++) begin
            chop_phase = phase[0];
            rises_before = ready_rises;

            // Clean enable 3 ns before an edge, gain 4
            start_case("enable_before_edge", 2, 0.15);
            enable_at(-3.0, release_ns);
            expect_ready(release_ns);
            end_case("enable_before_edge");

            // Clean enable 1 ns after an edge, gain 1
            start_case("enable_after_edge", 0, 0.6);
            enable_at(1.0, release_ns);
            expect_ready(release_ns);
            end_case("enable_after_edge");

            // Short en-low glitch between two edges, gain 8
            start_case("en_glitch", 3, 0.15);
            enable_at(10.0, release_ns);
            repeat (10) @(posedge clk);
            #20 en = 1'b0;
            #25 en = 1'b1;
            release_ns = $realtime;
            expect_ready(release_ns);
            end_case("en_glitch");

            // en low for three periods mid-count, gain 2
            start_case("en_low_mid_count", 1, 0.3);
            enable_at(20.0, release_ns);
            repeat (12) @(posedge clk);
            #30 en = 1'b0;
            #(3.0 * period_ns);
            if (ready !== 1'b0) fail("ready high while en is low");
            en = 1'b1;
            release_ns = $realtime;
            expect_ready(release_ns);
            end_case("en_low_mid_count");

            // rst_n low for two and a half periods mid-count, gain 2
            start_case("reset_mid_count", 1, 0.35);
            enable_at(40.0, release_ns);
            repeat (12) @(posedge clk);
            #15 rst_n = 1'b0;
            #(2.5 * period_ns);
            if (ready !== 1'b0) fail("ready high while rst_n is low");
            rst_n = 1'b1;
            release_ns = $realtime;
            expect_ready(release_ns);
            end_case("reset_mid_count");

            // ready falls with en, gain 4
            start_case("ready_falls_with_en", 2, 0.2);
            enable_at(-10.0, release_ns);
            expect_ready(release_ns);
            check_clear(1'b0);
            end_case("ready_falls_with_en");

            // ready falls with rst_n, gain 8
            start_case("ready_falls_with_reset", 3, 0.15);
            enable_at(-20.0, release_ns);
            expect_ready(release_ns);
            check_clear(1'b1);
            end_case("ready_falls_with_reset");

            // Expect one rise of ready, and one model check, in each directed case
            if (ready_rises - rises_before != 7) begin
                failures++;
                $display("error: ready rose %0d times in the directed cases at chop %0d, expected 7",
                         ready_rises - rises_before, chop_phase);
            end

            // Random en and rst_n timings from a fixed seed
            start_case("random_timing", 1, 0.5);
            random_timing();
            end_case("random_timing");
        end

        // Change chop and gain while en is high, first checking that changes while en is low pass quietly
        start_case("change_while_enabled", 2, 0.15);
        warnings_before = amplifier.setting_warnings;
        chop = ~chop;
        #(period_ns);
        gain = 2'b01;
        #(period_ns);
        if (amplifier.setting_warnings != warnings_before) fail("the model warned of a change while en was low");
        gain = 2'b10;
        chop = chop_phase;
        #(2 * period_ns);
        enable_at(-3.0, release_ns);
        expect_ready(release_ns);
        $display("  changing chop and gain while en is high, so the model must warn 3 times");
        change_while_enabled("chop");
        #(period_ns);
        change_while_enabled("gain");
        #(period_ns);
        change_while_enabled("chop");
        end_case("change_while_enabled");

        // Raise en 50 ns after a change of chop, inside the set-up time, and expect one warning
        start_case("late_setting", 2, 0.15);
        $display("  raising en 50 ns after chop changes, so the model must warn once");
        warnings_before = amplifier.setting_warnings;
        chop = ~chop;
        #50.0;
        en = 1'b1;
        #(gate_delay_ns);
        if (amplifier.setting_warnings != warnings_before + 1) begin
            fail($sformatf("the model gave %0d warnings for en rising 50 ns after chop changed, expected 1",
                           amplifier.setting_warnings - warnings_before));
        end
        chop = chop_phase;
        en = 1'b0;
        end_case("late_setting");

        // Expect no warning from the model beyond those the bench provoked
        if (amplifier.setting_warnings != expected_warnings) begin
            failures++;
            $display("error: the model warned %0d times, expected %0d", amplifier.setting_warnings, expected_warnings);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
