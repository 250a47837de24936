// kulamp real-number model

`timescale 1ns / 1ps

module kulamp_model #(
    parameter real gbw_hz = 14.52e6,                 // loop unity-gain frequency at gain 1
    parameter real slew_rise_v_per_us = 11.21,
    parameter real slew_fall_v_per_us = 13.21,
    parameter real wake_delay_ns = 303.1,            // from en rising to the release of the output
    parameter real offset_chopped_v = 0.0,           // input-referred at gain 4, negated at chop 1
    parameter real offset_residue_v = -3.64e-6,      // input-referred at gain 4, the same at either chop
    parameter real setup_ns = 100.0,                 // least time from a change of gain or chop to en rising
    parameter real pair_square_per_v = -0.101,       // pair's transfer, times its output squared
    parameter real pair_cubic_per_v2 = -13.20,       // pair's transfer, times the error at fb cubed
    parameter real output_square_per_v = -4.67e-3,   // output stage, times (stage - output_center_v) squared
    parameter real output_cubic_per_v2 = -25.3e-3,   // output stage, times (stage - output_center_v) cubed
    parameter real output_center_v = 0.7,
    parameter real swing_low_v = 0.60e-3,
    parameter real swing_high_v = 1.797,             // highest output, and never above vdda
    parameter real vdda_min_v = 1.6,                 // below this the macro stays powered down
    parameter real string_time_constant_ns = 33.77,  // one string unit's resistance times its capacitor
    parameter real fb_load_time_constant_ns = 11.20, // one unit's resistance times the capacitance at fb
    parameter real step_ns = 0.1                     // fixed integration step
) (
    input  real        vdda,
    input  real        inp,
    input  logic       en,
    input  logic [1:0] gain,                      // 00 gives 1, 01 gives 2, 10 gives 4, 11 gives 8
    input  logic       chop,
    output real        out
);

    localparam real pi = 3.14159265358979;

    // A compressive pair saturates as a tanh whose cubic term is pair_cubic_per_v2
    localparam real pair_span_v = (pair_cubic_per_v2 < 0.0) ? 1.0 / $sqrt(-3.0 * pair_cubic_per_v2) : 0.0;

    real enable_time_ns;
    real closed_gain;
    real error_v;
    real pair_v;
    real stage_v;
    real deviation_v;
    real ceiling_v;
    real bandwidth_hz;
    real change_v;
    real rise_limit_v;
    real fall_limit_v;
    real units_below;
    real zero_ns;
    real pole_ns;
    real string_lag_v;
    real feedback_v;
    real offset_v;
    logic powered;
    logic released;

    // Setting changes while enabled or too close to en, for benches to count
    int setting_warnings = 0;
    real setting_time_ns = -1.0e9;

    initial begin
        out = 0.0;
        stage_v = 0.0;
        string_lag_v = 0.0;
        enable_time_ns = 0.0;
    end

    // Restart the bias wake delay on every rising edge of en, and flag a setting made too late
    always @(posedge en) begin
        enable_time_ns = $realtime;
        if ($realtime - setting_time_ns < setup_ns) begin
            setting_warnings = setting_warnings + 1;
            $display("warning: %m: en rose %0.3f ns after gain or chop changed, less than %0.1f ns (at %0.3f ns)",
                     $realtime - setting_time_ns, setup_ns, $realtime);
        end
    end

    // Flag a change of gain or chop while enabled
    always @(gain or chop) begin
        setting_time_ns = $realtime;
        if (en === 1'b1) begin
            setting_warnings = setting_warnings + 1;
            $display("warning: %m: gain or chop changed while en was high (gain %b, chop %b at %0.3f ns)",
                     gain, chop, $realtime);
        end
    end

    always begin
        #(step_ns);

        // Decode the power state, the gain and the chop phase
        powered = (en === 1'b1) && !$isunknown(gain) && !$isunknown(chop) && (vdda >= vdda_min_v);
        released = powered && ($realtime - enable_time_ns >= wake_delay_ns);
        closed_gain = powered ? (1 << gain) : 1.0;

        // Place the string's zero and pole for the tap in use
        units_below = 8.0 / closed_gain;
        zero_ns = string_time_constant_ns;
        pole_ns = zero_ns + units_below * (8.0 - units_below) / 8.0 * fb_load_time_constant_ns;

        // Cap the swing at vdda
        ceiling_v = (swing_high_v < vdda) ? swing_high_v : vdda;

        // Hold out and the string at vssa until the bias has woken
        if (!released) begin
            out = 0.0;
            stage_v = 0.0;
            string_lag_v = 0.0;
        end else begin
            // Divide out through the string: its capacitors pass zero_ns / pole_ns of a step at once,
            // and its resistors the rest with the time constant pole_ns
            feedback_v = (zero_ns / pole_ns * out + (1.0 - zero_ns / pole_ns) * string_lag_v) / closed_gain;

            // Flip the first stage's offset with chop, and keep the residue's sign
            offset_v = (chop ? -offset_chopped_v : offset_chopped_v) + offset_residue_v;

            // Pass the error at fb through the pair's transfer. A compressive cubic alone would fold back
            // beyond its peak and hold the output at a rail, so it saturates as the pair's tail current does.
            error_v = inp + offset_v - feedback_v;
            if (pair_cubic_per_v2 < 0.0) pair_v = pair_span_v * $tanh(error_v / pair_span_v);
            else pair_v = error_v + pair_cubic_per_v2 * error_v ** 3;
            pair_v = pair_v + pair_square_per_v * pair_v ** 2;

            // Integrate it up to gbw_hz, then clip each step to the slew rates and the stage to the swing
            bandwidth_hz = gbw_hz / closed_gain;
            change_v = closed_gain * pair_v * (1.0 - $exp(-2.0 * pi * bandwidth_hz * step_ns * 1.0e-9));
            rise_limit_v = slew_rise_v_per_us * step_ns * 1.0e-3;
            fall_limit_v = slew_fall_v_per_us * step_ns * 1.0e-3;
            if (change_v > rise_limit_v) change_v = rise_limit_v;
            if (change_v < -fall_limit_v) change_v = -fall_limit_v;
            stage_v = stage_v + change_v;
            if (stage_v > ceiling_v) stage_v = ceiling_v;
            if (stage_v < swing_low_v) stage_v = swing_low_v;

            // Bend the stage through the output stage's terms, within the swing
            deviation_v = stage_v - output_center_v;
            out = stage_v + output_square_per_v * deviation_v ** 2 + output_cubic_per_v2 * deviation_v ** 3;
            if (out > ceiling_v) out = ceiling_v;
            if (out < swing_low_v) out = swing_low_v;
            string_lag_v = string_lag_v + (out - string_lag_v) * (1.0 - $exp(-step_ns / pole_ns));
        end
    end

endmodule
