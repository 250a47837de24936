// kulamp real-number model

`timescale 1ns / 1ps

module kulamp_model #(
    parameter real gbw_hz = 14.85e6,                 // loop unity-gain frequency at gain 1
    parameter real slew_rise_v_per_us = 11.27,
    parameter real slew_fall_v_per_us = 13.29,
    parameter real wake_delay_ns = 297.4,            // from en rising to the release of the output
    parameter real offset_v = -5.1e-6,               // input-referred, at gain 4
    parameter real cubic_per_v2 = -6.2e-6,           // times (ideal output - cubic_center_v) cubed
    parameter real cubic_center_v = 0.7,
    parameter real swing_low_v = 0.62e-3,
    parameter real swing_high_v = 1.797,             // highest output, and never above vdda
    parameter real vdda_min_v = 1.6,                 // below this the macro stays powered down
    parameter real string_time_constant_ns = 33.17,  // one string unit's resistance times its capacitor
    parameter real fb_load_time_constant_ns = 6.734, // one unit's resistance times the capacitance at fb
    parameter real step_ns = 0.1                     // fixed integration step
) (
    input  real        vdda,
    input  real        inp,
    input  logic       en,
    input  logic [1:0] gain,                      // 00 gives 1, 01 gives 2, 10 gives 4, 11 gives 8
    output real        out
);

    localparam real pi = 3.14159265358979;

    real enable_time_ns;
    real closed_gain;
    real ideal_v;
    real target_v;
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
    logic powered;
    logic released;

    initial begin
        out = 0.0;
        string_lag_v = 0.0;
        enable_time_ns = 0.0;
    end

    // Restart the bias wake delay on every rising edge of en
    always @(posedge en) enable_time_ns = $realtime;

    always begin
        #(step_ns);

        // Decode the power state and the gain
        powered = (en === 1'b1) && !$isunknown(gain) && (vdda >= vdda_min_v);
        released = powered && ($realtime - enable_time_ns >= wake_delay_ns);
        closed_gain = powered ? (1 << gain) : 1.0;

        // Place the string's zero and pole for the tap in use
        units_below = 8.0 / closed_gain;
        zero_ns = string_time_constant_ns;
        pole_ns = zero_ns + units_below * (8.0 - units_below) / 8.0 * fb_load_time_constant_ns;

        // Static output: gain with offset, plus the cubic term, within the swing
        ideal_v = closed_gain * (inp + offset_v);
        target_v = ideal_v + cubic_per_v2 * (ideal_v - cubic_center_v) ** 3;
        ceiling_v = (swing_high_v < vdda) ? swing_high_v : vdda;
        if (target_v > ceiling_v) target_v = ceiling_v;
        if (target_v < swing_low_v) target_v = swing_low_v;

        // Hold out and the string at vssa until the bias has woken
        if (!released) begin
            out = 0.0;
            string_lag_v = 0.0;
        end else begin
            // Divide out through the string: its capacitors pass zero_ns / pole_ns of a step at once,
            // and its resistors the rest with the time constant pole_ns
            feedback_v = (zero_ns / pole_ns * out + (1.0 - zero_ns / pole_ns) * string_lag_v) / closed_gain;

            // Integrate the error at fb up to gbw_hz, then clip each step to the slew rates
            bandwidth_hz = gbw_hz / closed_gain;
            change_v = (target_v - closed_gain * feedback_v) * (1.0 - $exp(-2.0 * pi * bandwidth_hz * step_ns * 1.0e-9));
            rise_limit_v = slew_rise_v_per_us * step_ns * 1.0e-3;
            fall_limit_v = slew_fall_v_per_us * step_ns * 1.0e-3;
            if (change_v > rise_limit_v) change_v = rise_limit_v;
            if (change_v < -fall_limit_v) change_v = -fall_limit_v;
            out = out + change_v;
            string_lag_v = string_lag_v + (out - string_lag_v) * (1.0 - $exp(-step_ns / pole_ns));
        end
    end

endmodule
