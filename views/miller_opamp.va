// Behavioural model of the block miller_opamp, design sky130.searched, written by tclsh scripts/model.tcl write on working tree after cc47785 from the tt_27 rows of signoff run signoff/miller_sky130.toml -D design=sky130.searched (report miller_sky130-sky130.searched, layout sha256 076eb9c4f0a3...)
// The block's figures at tt_27 and 3.3 V. Its equations and the source of each parameter are in the document
// Views, section Behavioural model.

`include "disciplines.vams"
`include "constants.vams"

module miller_opamp(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical integrator, delayed;

    // Small signal
    parameter real gain_db = 92.41746;
    parameter real ugb = 936330 from (0:inf);
    parameter real fp2 = 6796918 from (0:inf);
    parameter real fz = 6796918 from (0:inf);

    // Large signal
    parameter real slew_rise = 280846.7 from (0:inf);
    parameter real slew_fall = 329632.3 from (0:inf);
    parameter real swing_low = 0.48896;
    parameter real swing_high = 2.99389;
    parameter real knee = 0.01 from (0:inf);
    parameter real rout = 1 from (0:inf);

    // Supply, bias and inputs
    parameter real iq = 3.732759e-06 from [0:inf);
    parameter real iref = 4.65336e-07 from (0:inf);
    parameter real vref = 1.17 from (0:inf);
    parameter real cin = 5.067e-13 from [0:inf);
    parameter real offset = 0;

    real a0, wu, wp1, wp2, wz, cint, rint, gin, rise_current, fall_current, drive, current;
    real centre, top, bottom, level, from_top, upper, from_bottom, clamped;

    analog begin
        // Poles and zero
        a0 = pow(10, gain_db / 20);
        wu = 2 * `M_PI * ugb;
        wp2 = 2 * `M_PI * fp2;
        wz = 2 * `M_PI * fz;
        wp1 = wu / sqrt(a0 * a0 * (1 + pow(wu / wz, 2)) / (1 + pow(wu / wp2, 2)) - 1);

        // First pole, an integrator whose current is limited to each edge's slew rate. Its 1 nF only
        // scales the currents; tanh keeps the small-signal transconductance exactly gin.
        cint = 1e-9;
        rint = 1 / (wp1 * cint);
        gin = a0 / rint;
        rise_current = slew_rise * cint;
        fall_current = slew_fall * cint;
        drive = gin * (V(inp, inn) + offset);
        if (drive > 0)
            current = rise_current * tanh(drive / rise_current);
        else
            current = fall_current * tanh(drive / fall_current);
        I(integrator, vss) <+ V(integrator, vss) / rint - current + ddt(cint * V(integrator, vss));

        // Second pole and right-half-plane zero
        I(delayed, vss) <+ 1e-3 * (V(delayed, vss) - V(integrator, vss))
            + ddt(1e-3 * (V(delayed, vss) / wp2 + V(integrator, vss) / wz));

        // Output clamp. Each end is a hyperbola whose slope is one half exactly at the swing figure, so the
        // gain there is 6 dB down, and never falls to zero past it.
        centre = (swing_low + swing_high) / 2;
        top = swing_high + knee / 2;
        bottom = swing_low - knee / 2;
        level = centre + V(delayed, vss);
        from_top = level - top;
        if (from_top > 0)
            upper = top - knee * knee / (2 * (from_top + sqrt(from_top * from_top + knee * knee)));
        else
            upper = top + (from_top - sqrt(from_top * from_top + knee * knee)) / 2;
        from_bottom = upper - bottom;
        if (from_bottom < 0)
            clamped = bottom + knee * knee / (2 * (sqrt(from_bottom * from_bottom + knee * knee) - from_bottom));
        else
            clamped = bottom + (from_bottom + sqrt(from_bottom * from_bottom + knee * knee)) / 2;
        I(out, vss) <+ (V(out, vss) - clamped) / rout;

        // Supply current, the reference current's pin, and the inputs
        I(vdd, vss) <+ iq - iref;
        I(vdd, ibias) <+ iref * V(vdd, ibias) / vref;
        I(inp, vss) <+ ddt(cin * V(inp, vss));
        I(inn, vss) <+ ddt(cin * V(inn, vss));
    end
endmodule
