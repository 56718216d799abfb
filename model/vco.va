// MAHTIX behavioural oscillator, driven by frequency

`include "constants.vams"
`include "disciplines.vams"

module mahtix_vco(freq, div, phase);
    inout freq, div, phase;
    electrical freq, div, phase;
    electrical offset;

    parameter real vdd = 0.7 from (0:inf);
    parameter real fmid = 4.0e9 from (0:inf);
    parameter real tau = 0 from [0:inf);
    parameter integer ndiv = 16 from [1:inf);
    parameter real duty = 0.5 from (0:1);
    parameter real delay = 0 from [0:inf);
    parameter real phase0 = 0;
    parameter real edge_time = 0.2e-12 from (0:inf);

    // Volts of freq a hertz, and the scale of the phase equation in amperes per hertz
    parameter real gain = 1e-9 from (0:inf);
    parameter real scale = 1e-12 from (0:inf);

    real cycles, level, sharpness;

    analog begin
        // Follow the asked frequency with the oscillator's own time constant
        I(offset) <+ tau * ddt(V(offset)) + V(offset) - (V(freq) / gain / fmid - 1);

        // Integrate only the excess phase over a ramp at fmid, in cycles, as mahtix_dco does
        I(phase) <+ scale * ddt(V(phase)) - scale * fmid * V(offset);

        // Divide by ndiv with the divider's duty and delay
        cycles = fmid * ($abstime - delay) + V(phase) + phase0;
        sharpness = ndiv / (`M_TWO_PI * fmid * edge_time * sin(`M_PI * duty));
        level = cos(`M_TWO_PI * cycles / ndiv - `M_PI * duty) - cos(`M_PI * duty);
        V(div) <+ 0.5 * vdd * (1 + tanh(sharpness * level));
    end
endmodule
