// kulamp_seq reset test

`timescale 1ns / 1ps

module kulamp_seq_reset_tb;

    localparam real period_ns = 62.5;
    localparam real assert_ns = 100.3;
    localparam real hold_ns = 1000.0;
    localparam real gate_delay_ns = 0.2;
    localparam int release_cycles = 30;

    // One sequencer for each clock state and en value
    localparam int clock_states = 3;
    localparam int en_values = 3;
    localparam int runs = clock_states * en_values;

    logic clk_running = 1'b0;
    logic rst_n;
    logic [runs-1:0] clk;
    logic [runs-1:0] en;
    logic [runs-1:0] ready;

    always #(period_ns / 2.0) clk_running = ~clk_running;

    for (genvar run = 0; run < runs; run++) begin : sequencers
        localparam int clock_state = run / en_values;
        localparam int en_value = run % en_values;

        // Clock running, stopped low or stopped high
        if (clock_state == 0) begin : running
            assign clk[run] = clk_running;
        end else if (clock_state == 1) begin : stopped_low
            assign clk[run] = 1'b0;
        end else begin : stopped_high
            assign clk[run] = 1'b1;
        end

        // en at 0, 1 or unknown
        assign en[run] = (en_value == 0) ? 1'b0 : (en_value == 1) ? 1'b1 : 1'bx;

        kulamp_seq sequencer (
            .clk(clk[run]),
            .rst_n(rst_n),
            .en(en[run]),
            .ready(ready[run])
        );
    end

    function automatic string run_name(input int run);
        string clock_names[clock_states] = '{"clk running", "clk stopped low", "clk stopped high"};
        string en_names[en_values] = '{"en 0", "en 1", "en x"};
        return {clock_names[run / en_values], ", ", en_names[run % en_values]};
    endfunction

    int unknown_outputs = 0;
    int run_unknown[runs];

    // Count every sample of ready that is unknown, once for each run
    task automatic sample(input logic [runs-1:0] checked);
        for (int run = 0; run < runs; run++) begin
            if (checked[run] && $isunknown(ready[run])) begin
                if (run_unknown[run] == 0) begin
                    $display("  error at %0.3f ns: ready is %b with %s", $realtime, ready[run], run_name(run));
                end
                run_unknown[run]++;
                unknown_outputs++;
            end
        end
    endtask

    task automatic report(input string phase, input logic [runs-1:0] checked);
        for (int run = 0; run < runs; run++) begin
            if (checked[run]) begin
                if (run_unknown[run] == 0) $display("case %s, %s: passed", phase, run_name(run));
                else $display("case %s, %s: FAILED with %0d unknown samples", phase, run_name(run), run_unknown[run]);
            end
            run_unknown[run] = 0;
        end
    endtask

    // en unknown leaves the clear unknown once rst_n is released, so those runs are checked under reset only
    localparam logic [runs-1:0] all_runs = '1;
    logic [runs-1:0] known_en;

    for (genvar run = 0; run < runs; run++) begin : known
        assign known_en[run] = (run % en_values) != 2;
    end

    initial begin
        $display("kulamp_seq reset test, %0d runs", runs);

        // Start with every register and rst_n unknown, then assert rst_n off a clock edge
        #(assert_ns);
        rst_n = 1'b0;
        #(gate_delay_ns);
        repeat ($rtoi(hold_ns)) begin
            sample(all_runs);
            #1;
        end
        report("under reset", all_runs);

        // Release rst_n and keep ready known with en at 0 or 1
        rst_n = 1'b1;
        #(gate_delay_ns);
        repeat ($rtoi(release_cycles * period_ns)) begin
            sample(known_en);
            #1;
        end
        report("after release", known_en);

        // Assert rst_n again while the counters run
        rst_n = 1'b0;
        #(gate_delay_ns);
        repeat ($rtoi(hold_ns)) begin
            sample(all_runs);
            #1;
        end
        report("asserted again", all_runs);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
