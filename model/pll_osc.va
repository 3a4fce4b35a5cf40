// Behavioural ring and feedback divider: phase integrated from the summing current, divided clock out.
`include "constants.vams"
`include "disciplines.vams"

module pll_osc(vdda, vlv, vss, isum_in, isum_out, nsel, fb);
    inout vdda, vlv, vss, isum_in, isum_out, nsel, fb;
    electrical vdda, vlv, vss, isum_in, isum_out, nsel, fb;
    electrical phase, early, late, lagged;

    // TUNING, f = f0 + k1 isum + k2 isum^2
    parameter real f0 = 0.0;                 // Hz
    parameter real k1 = 10.4e12;             // Hz/A
    parameter real k2 = 0.0;                 // Hz/A^2
    parameter real f_nominal = 3.125e9;      // phase is kept relative to this
    parameter real r_sense = 1.0;            // ohm, in series with the summing node
    // RING LAG, the ring's delay and pole behind the summing current
    parameter real ring_delay = 0.0;         // s
    parameter real ring_lag = 0.0;           // s
    // SUPPLY DRAW, measured on the ring and divider benches
    parameter real i_vdda0 = 0.0;            // A
    parameter real i_vdda_per_isum = 0.0;    // A/A
    parameter real i_vlv = 0.0;              // A
    // OUTPUT
    parameter real sharpness = 20.0;         // edge of about 6.4 ns / (2 pi sharpness)
    parameter real v_nsel = 0.6;             // threshold of the ratio select
    parameter real phase0 = 0.0;             // start phase, in feedback cycles

    real isum, delayed, f, ratio, cycles, level;

    analog begin
        // SENSE
        isum = V(isum_in, isum_out) / r_sense;
        I(isum_in, isum_out) <+ isum;

        // RING LAG
        // The delay is two first-order Pade sections, each x -> 2 lowpass(x) - x with a
        // time constant of a quarter of the delay, since OpenVAF compiles no absdelay.
        // The sections carry the current in mA as volts; with zero delay or lag each node
        // follows its input.
        I(early, vss) <+ V(early, vss) - 1e3 * isum + ddt(0.25 * ring_delay * V(early, vss));
        I(late, vss) <+ V(late, vss) - (2.0 * V(early, vss) - 1e3 * isum) + ddt(0.25 * ring_delay * V(late, vss));
        delayed = 2.0 * V(late, vss) - (2.0 * V(early, vss) - 1e3 * isum);
        I(lagged, vss) <+ V(lagged, vss) - delayed + ddt(ring_lag * V(lagged, vss));

        // FREQUENCY
        f = f0 + 1e-3 * (k1 * V(lagged, vss) + 1e-3 * k2 * V(lagged, vss) * V(lagged, vss));
        ratio = (V(nsel, vss) > v_nsel) ? 20.0 : 16.0;

        // PHASE
        // The state holds only the cycles gained over the nominal frequency, so it stays
        // small and the solver's relative tolerance does not erode it over a long run.
        // The leak of 1e-15 S gives the node a DC path (a time constant of 1e6 s) and the
        // source is off in the operating point.
        I(phase, vss) <+ ddt(1e-9 * V(phase, vss)) + 1e-15 * V(phase, vss);
        if ($abstime > 0.0)
            I(phase, vss) <+ -1e-9 * (f - f_nominal) / ratio;
        cycles = phase0 + f_nominal / ratio * $abstime + V(phase, vss);

        // DIVIDED CLOCK
        level = V(vlv, vss);
        V(fb, vss) <+ 0.5 * level * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * cycles)));

        // SUPPLY
        I(vdda, vss) <+ i_vdda0 + i_vdda_per_isum * isum;
        I(vlv, vss) <+ i_vlv;
    end
endmodule
