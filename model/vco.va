// MAHTIX behavioural oscillator, driven by frequency

`include "constants.vams"
`include "disciplines.vams"

module mahtix_vco(freq, ratio, duty, div, phase);
    inout freq, ratio, duty, div, phase;
    electrical freq, ratio, duty, div, phase;
    electrical offset, count;

    parameter real vdd = 0.7 from (0:inf);
    parameter real fmid = 4.0e9 from (0:inf);
    parameter real tau = 0 from [0:inf);
    parameter integer ndiv = 16 from [1:inf);
    parameter real delay = 0 from [0:inf);
    parameter real phase0 = 0;
    parameter real edge_time = 0.2e-12 from (0:inf);

    // Volts of freq a hertz, and the scale of the phase equations in amperes per hertz
    parameter real gain = 1e-9 from (0:inf);
    parameter real scale = 1e-12 from (0:inf);

    real cycles, level, sharpness, divide, share;

    analog begin
        // Follow the asked frequency with the oscillator's own time constant
        I(offset) <+ tau * ddt(V(offset)) + V(offset) - (V(freq) / gain / fmid - 1);

        // Integrate only the excess phase over a ramp at fmid, in cycles, as mahtix_dco does
        I(phase) <+ scale * ddt(V(phase)) - scale * fmid * V(offset);

        // Count divider cycles at the ratio on the ratio input, as the excess over a ramp at fmid / ndiv,
        // so that a new ratio takes effect without a jump of the divider's phase. The floor keeps the
        // ratio's lines from dividing by zero while they switch.
        divide = max(V(ratio), 1.0);
        share = min(max(V(duty), 0.05), 0.95);
        I(count) <+ scale * ddt(V(count)) - scale * fmid * ((1 + V(offset)) / divide - 1.0 / ndiv);

        // Divide with the divider's duty and delay
        cycles = (fmid * ($abstime - delay) + phase0) / ndiv + V(count);
        sharpness = divide / (`M_TWO_PI * fmid * edge_time * sin(`M_PI * share));
        level = cos(`M_TWO_PI * cycles - `M_PI * share) - cos(`M_PI * share);
        V(div) <+ 0.5 * vdd * (1 + tanh(sharpness * level));
    end
endmodule
