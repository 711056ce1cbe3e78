// ------------------------------------------------------------------------------
// vco_phase.va    phase-domain LC oscillator with feedback dividers
// ------------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

module vco_phase(vz, vp, band0, band1, band2, band3, tail0, tail1, tail2, tail3,
                 det_reset, fb, tap, swing_ok, vdd, vss);
    inout vz, vp, band0, band1, band2, band3, tail0, tail1, tail2, tail3;
    inout det_reset, fb, tap, swing_ok, vdd, vss;
    electrical vz, vp, band0, band1, band2, band3, tail0, tail1, tail2, tail3;
    electrical det_reset, fb, tap, swing_ok, vdd, vss;
    electrical cosine, sine, peak;

    // tank fit, X = LC = 1/(2 pi f)^2 in s^2
    parameter real x0        = 1.308e-21;
    parameter real xu        = 4.91e-23;
    parameter real z1        = -3.46e-22;
    parameter real z2        = 0.0;
    parameter real z3        = 0.0;
    parameter real xp        = -2.64e-23;
    parameter real vcm       = 0.9;
    parameter real ratio     = 32       from [1:inf);

    // phase carrier and start
    parameter real f_carrier = 62.5e6   from (0:inf);
    parameter real start     = 0.0;

    // swing detector
    parameter real tail_min  = 5;
    parameter real t_detector = 2e-9   from (0:inf);

    // outputs
    parameter real t_edge    = 20e-12   from (0:inf);
    parameter real r_out     = 20       from (0:inf);
    parameter real c_out     = 10e-15   from [0:inf);
    parameter real v_soft    = 0.05     from (0:inf);

    // step control at the rising feedback edge
    parameter real step_edge = 3e-12    from (0:inf);
    parameter real step_far  = 1e-9     from (0:inf);

    real supply, code, tail_code, swing, detune, product, frequency;
    real omega_tap, omega_offset, carrier;
    real radius, cos_excess, sin_excess, cos_tap, sin_tap, sin_fb, cos_fb;
    real width_tap, width_fb, angle, window, to_edge, running;

    analog begin
        supply = V(vdd, vss);

        // band code, higher code lower frequency
        code = 0.5 * (1 + tanh((V(band0, vss) - supply / 2) / v_soft))
             + 1.0 * (1 + tanh((V(band1, vss) - supply / 2) / v_soft))
             + 2.0 * (1 + tanh((V(band2, vss) - supply / 2) / v_soft))
             + 4.0 * (1 + tanh((V(band3, vss) - supply / 2) / v_soft));

        // Swing detector, high from tail_min up. det_reset discharges it and it
        // recovers in about t_detector once released.
        tail_code = 0.5 * (1 + tanh((V(tail0, vss) - supply / 2) / v_soft))
                  + 1.0 * (1 + tanh((V(tail1, vss) - supply / 2) / v_soft))
                  + 2.0 * (1 + tanh((V(tail2, vss) - supply / 2) / v_soft))
                  + 4.0 * (1 + tanh((V(tail3, vss) - supply / 2) / v_soft));
        swing = supply * 0.5 * (1 + tanh((tail_code - tail_min + 0.5) / 0.05))
              * 0.5 * (1 - tanh((V(det_reset, vss) - supply / 2) / v_soft));
        I(peak, vss) <+ (V(peak, vss) - swing) / r_out + ddt(t_detector / r_out * V(peak, vss));
        I(swing_ok, vss) <+ (V(swing_ok, vss)
                             - supply * 0.5 * (1 + tanh((V(peak, vss) - supply / 2) / v_soft))) / r_out
                           + ddt(c_out * V(swing_ok, vss));

        // tank equation
        detune = V(vz, vss) - vcm;
        product = x0 + code * xu + z1 * detune + z2 * detune * detune
                + z3 * detune * detune * detune + xp * (V(vp, vss) - vcm);
        if (product < 0.1 * x0)
            product = 0.1 * x0;
        frequency = 1.0 / (2 * `M_PI * sqrt(product));

        // Excess phase of the tap against a carrier written from time. The pair
        // (cosine, sine) turns at the offset frequency alone, so it stays
        // bounded and the trapezoidal rule's phase error scales with the
        // square of the offset, never with the carrier.
        omega_tap = 2 * `M_PI * frequency / (2 * ratio);
        omega_offset = omega_tap - 2 * `M_PI * f_carrier;
        carrier = 2 * `M_PI * f_carrier * $abstime;
        radius = sqrt(V(cosine) * V(cosine) + V(sine) * V(sine) + 1e-12);
        running = ($abstime > 0) ? 1.0 : 0.0;

        // The operating point holds the pair at the start phase. In the
        // transient a slow radial term keeps it at unit amplitude.
        I(cosine) <+ running * 1e-12 * (ddt(V(cosine)) + omega_offset * V(sine)
                     - 1e7 * (1 - radius * radius) * V(cosine))
                   + (1 - running) * (V(cosine) - cos(start));
        I(sine)   <+ running * 1e-12 * (ddt(V(sine)) - omega_offset * V(cosine)
                     - 1e7 * (1 - radius * radius) * V(sine))
                   + (1 - running) * (V(sine) - sin(start));

        cos_excess = V(cosine) / radius;
        sin_excess = V(sine) / radius;
        cos_tap = cos(carrier) * cos_excess - sin(carrier) * sin_excess;
        sin_tap = sin(carrier) * cos_excess + cos(carrier) * sin_excess;
        sin_fb = 2 * sin_tap * cos_tap;
        cos_fb = cos_tap * cos_tap - sin_tap * sin_tap;

        // CMOS edges, 10 to 90 % in t_edge
        width_tap = omega_tap * t_edge / 2.197;
        width_fb = 2 * omega_tap * t_edge / 2.197;
        I(fb, vss)  <+ (V(fb, vss) - supply * 0.5 * (1 + tanh(sin_fb / width_fb))) / r_out
                       + ddt(c_out * V(fb, vss));
        I(tap, vss) <+ (V(tap, vss) - supply * 0.5 * (1 + tanh(sin_tap / width_tap))) / r_out
                       + ddt(c_out * V(tap, vss));

        // Steps shrink fivefold on the approach to every rising fb edge (the
        // tap rises with every second one) and stay fine through the edge, so
        // that an event bridge on fb or tap is late by at most step_edge.
        angle = atan2(sin_fb, cos_fb);
        window = 2 * omega_tap * t_edge;
        to_edge = ((angle < 0) ? -angle : 2 * `M_PI - angle) / (2 * omega_tap);
        if (angle >= 0 && angle < window)
            $bound_step(step_edge);
        else
            $bound_step(max(step_edge, min(step_far, 0.8 * to_edge)));
    end
endmodule
