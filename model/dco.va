// MAHTIX behavioural DCO

`include "constants.vams"
`include "disciplines.vams"

module mahtix_dco(bandn, fine_unary, fine_binary, div, phase, drift);
    inout [0:4] bandn;
    inout [0:14] fine_unary;
    inout [0:5] fine_binary;
    inout div, phase, drift;
    electrical [0:4] bandn;
    electrical [0:14] fine_unary;
    electrical [0:5] fine_binary;
    electrical div, phase, drift;
    electrical offset;
    electrical [0:3] lag;

    parameter real vdd = 0.7 from (0:inf);
    parameter real fmid = 4.0e9 from (0:inf);
    parameter integer band0 = 16 from [0:31];
    parameter real band_step = 0.03 from [0:1);
    parameter real fine_lsb = 0.35e6 from [0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real dead = 0 from [0:inf);
    parameter integer ndiv = 16 from [1:inf);
    parameter real duty = 0.5 from (0:1);
    parameter real delay = 0 from [0:inf);
    parameter real phase0 = 0;
    parameter real start = 0 from [0:inf);
    parameter integer fine0 = 512 from [0:1023];
    parameter real edge_time = 0.2e-12 from (0:inf);

    // Scale of the phase equation, in amperes per hertz
    parameter real scale = 1e-12 from (0:inf);

    real band, fine, target, cycles, level, sharpness;
    genvar k;

    analog begin
        // Decode the lines with a smooth threshold. Keep the 0.5 * (1 + tanh) form, because
        // OpenVAF folds 1 * (0.5 + 0.5 * tanh(x)) in a sum to 0.5 * tanh(x) - 0.5.
        band = 0;
        for (k = 0; k < 5; k = k + 1)
            band = band + pow(2, k) * 0.5 * (1 - tanh((V(bandn[k]) - vdd / 2) / (0.02 * vdd)));
        fine = 0;
        for (k = 0; k < 15; k = k + 1)
            fine = fine + 64 * 0.5 * (1 + tanh((V(fine_unary[k]) - vdd / 2) / (0.02 * vdd)));
        for (k = 0; k < 6; k = k + 1)
            fine = fine + pow(2, k) * 0.5 * (1 + tanh((V(fine_binary[k]) - vdd / 2) / (0.02 * vdd)));

        // Relative frequency offset from fmid that the codes ask for: a higher band adds
        // capacitance and lowers the frequency, and the fine gain scales with the band
        target = pow(1 + band_step, band0 - band) * (1 + fine_lsb / fmid * (fine - 512)) - 1;

        // Run at band0 and fine0 until start, while the code lines have not been driven yet
        if ($abstime < start)
            target = fine_lsb / fmid * (fine0 - 512);

        // Delay the codes by the dead time, then follow them with the time constant. The dead
        // time is a chain of four equal poles, because absdelay crashes the simulator's OSDI.
        I(lag[0]) <+ 0.25 * dead * ddt(V(lag[0])) + V(lag[0]) - target;
        for (k = 1; k < 4; k = k + 1)
            I(lag[k]) <+ 0.25 * dead * ddt(V(lag[k])) + V(lag[k]) - V(lag[k - 1]);
        I(offset) <+ tau * ddt(V(offset)) + V(offset) - V(lag[3]);

        // Integrate only the excess phase over a ramp at fmid, in cycles, so the node stays
        // small and the solver's relative tolerance does not erode it over thousands of cycles.
        // The drift input adds a measured drift of the frequency at a fixed code, in ppm.
        I(phase) <+ scale * ddt(V(phase)) - scale * fmid * (V(offset) + 1e-6 * V(drift));

        // Divide by ndiv: high for the first duty share of every ndiv cycles, delay after the
        // oscillator's edge. The edge lands between time points, so the detector resolves it only
        // at the reference's own edge.
        cycles = fmid * ($abstime - delay) + V(phase) + phase0;
        sharpness = ndiv / (`M_TWO_PI * fmid * edge_time * sin(`M_PI * duty));
        level = cos(`M_TWO_PI * cycles / ndiv - `M_PI * duty) - cos(`M_PI * duty);
        V(div) <+ 0.5 * vdd * (1 + tanh(sharpness * level));
    end
endmodule
