// kulamp model testbench

`timescale 1ns / 1ps

module kulamp_model_tb;

    localparam real pi = 3.14159265358979;

    real vdda = 1.8;
    real inp = 0.15;
    real out;
    logic en = 1'b0;
    logic [1:0] gain = 2'b10;
    logic chop = 1'b0;

    string run_case = "wake";
    string samples_file = "model.txt";
    integer gain_code = 2;
    integer chop_code = 0;
    real sample_ns = 0.5;
    real enable_at_ns = 1000.0;
    real stop_ns = 4000.0;
    real low_v = 0.2;
    real high_v = 0.7;
    real rise_at_ns = 2000.0;
    real fall_at_ns = 4000.0;
    real center_v = 0.7;
    real amplitude_v = 0.5;
    real settle_ns = 3000.0;
    integer samples = 4096;
    integer cycles = 13;
    real sine_hz;
    integer handle;
    integer index;

`ifdef KULAMP_MODEL_FIT
    kulamp_model #(
`include "kulamp_model_fit.svh"
    ) dut (.vdda(vdda), .inp(inp), .en(en), .gain(gain), .chop(chop), .out(out));
`else
    kulamp_model dut (.vdda(vdda), .inp(inp), .en(en), .gain(gain), .chop(chop), .out(out));
`endif

    // Drive the input of the sine case in 0.1 ns steps
    always begin
        #0.1;
        if (run_case == "sine")
            inp = (center_v + amplitude_v * $sin(2.0 * pi * sine_hz * $realtime * 1.0e-9)) / (1 << gain);
    end

    // Record out and en half a sample off the edges, so that the en crossing lands on its edge
    task automatic record(input real duration_ns);
        #(sample_ns / 2.0);
        for (index = 0; index * sample_ns <= duration_ns; index = index + 1) begin
            $fdisplay(handle, "%.6e %.12e %.3f", $realtime * 1.0e-9, out, en ? vdda : 0.0);
            #(sample_ns);
        end
    endtask

    initial begin
        // Read the case and its settings
        void'($value$plusargs("case=%s", run_case));
        if (run_case == "slew") gain_code = 0;
        void'($value$plusargs("samples_file=%s", samples_file));
        void'($value$plusargs("gain_code=%d", gain_code));
        void'($value$plusargs("chop=%d", chop_code));
        void'($value$plusargs("sample_ns=%f", sample_ns));
        void'($value$plusargs("enable_at_ns=%f", enable_at_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        void'($value$plusargs("low_v=%f", low_v));
        void'($value$plusargs("high_v=%f", high_v));
        void'($value$plusargs("rise_at_ns=%f", rise_at_ns));
        void'($value$plusargs("fall_at_ns=%f", fall_at_ns));
        void'($value$plusargs("center_v=%f", center_v));
        void'($value$plusargs("amplitude_v=%f", amplitude_v));
        void'($value$plusargs("settle_ns=%f", settle_ns));
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("vdda=%f", vdda));
        gain = gain_code;
        chop = chop_code;
        sine_hz = cycles / (samples * sample_ns * 1.0e-9);

        handle = $fopen(samples_file, "w");
        if (handle == 0) begin
            $display("kulamp_model_tb: cannot open %s", samples_file);
            $fatal(1);
        end

        if (run_case == "wake") begin
            // Wake from power-down with the input held, as the wake bench does
            $display("kulamp_model_tb: wake case at gain %0d, chop %0d, en rises at %0.1f ns", 1 << gain, chop,
                     enable_at_ns);
            $fdisplay(handle, "time v(out) v(en)");
            fork
                begin
                    #(enable_at_ns);
                    en = 1'b1;
                end
                record(stop_ns);
            join
        end else if (run_case == "slew") begin
            // Step the input up and back down, as the slew bench does
            $display("kulamp_model_tb: slew case at gain %0d, chop %0d, %0.2f to %0.2f V", 1 << gain, chop, low_v,
                     high_v);
            $fdisplay(handle, "time v(out) v(en)");
            en = 1'b1;
            inp = low_v;
            fork
                begin
                    #(rise_at_ns);
                    inp = high_v;
                    #(fall_at_ns - rise_at_ns);
                    inp = low_v;
                end
                record(stop_ns);
            join
        end else if (run_case == "sine") begin
            // Settle on the sine, then record whole cycles of the output
            $display("kulamp_model_tb: sine case at gain %0d, chop %0d, %0d cycles in %0d samples of %0.3f ns",
                     1 << gain, chop, cycles, samples, sample_ns);
            en = 1'b1;
            #(settle_ns);
            $fdisplay(handle, "time v(out)");
            for (index = 0; index < samples; index = index + 1) begin
                $fdisplay(handle, "%.9e %.12e", $realtime * 1.0e-9, out);
                #(sample_ns);
            end
        end else begin
            $display("kulamp_model_tb: unknown case %s", run_case);
            $fatal(1);
        end

        $fclose(handle);
        $display("kulamp_model_tb: done at %0.1f ns", $realtime);
        $finish;
    end

endmodule
