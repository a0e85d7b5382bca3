// ota_gmc: behavioural transconductor of the lectrimladder ota
`include "disciplines.vams"

module ota_gmc(inp, inn, outp, outn, ref);
    inout inp, inn, outp, outn, ref;
    electrical inp, inn, outp, outn, ref;
    // excess-phase node, in volts of the input
    electrical x;

    // transconductance and cubic term on I_D3 - I_D4
    parameter real gm = 25e-6 from (0:inf);
    parameter real g3 = 0.0;
    // excess-phase pole
    parameter real tau = 0.0 from [0:inf);
    // per side
    parameter real go = 0.0 from [0:inf);
    parameter real cout = 0.0 from [0:inf);
    parameter real cin = 0.0 from [0:inf);

    real v, i;

    analog begin
        // input capacitance
        I(inp, ref) <+ ddt(cin * V(inp, ref));
        I(inn, ref) <+ ddt(cin * V(inn, ref));

        // lag: V(x, ref) = V(inp, inn) / (1 + s tau), through a unit conductance
        // x holds volts of the input, not amps of the output, so that
        // ngspice's voltage tolerance (1 uV) stays far below its swing.
        I(x, ref) <+ V(x, ref) - V(inp, inn);
        I(x, ref) <+ ddt(tau * V(x, ref));

        // differential output current
        v = V(x, ref);
        i = gm * v + g3 * v * v * v;

        // half of it out of outp, half into outn
        I(outp, ref) <+ -i / 2 + go * V(outp, ref) + ddt(cout * V(outp, ref));
        I(outn, ref) <+ i / 2 + go * V(outn, ref) + ddt(cout * V(outn, ref));
    end
endmodule
