// Stebra amplifier model

`include "constants.vams"
`include "disciplines.vams"

module stebra_pa(in, out, sup);
    inout in, out, sup;
    electrical in, out, sup;

    // small-signal gain, S21 at the band's centre
    parameter real gain_db = 20.0;

    // AM-AM: odd polynomial of the input voltage, held at its peak beyond it
    parameter real a3 = 0.0;
    parameter real a5 = -1.0 from (-inf:0);

    // supply current, quiescent and per volt of |v(out)|
    parameter real iq = 0.0 from [0:inf);
    parameter real kq = 0.0 from [0:inf);

    parameter real rin = 50.0 from (0:inf);
    parameter real rout = 50.0 from (0:inf);

    real gain, peak, x, y;

    analog begin
        gain = pow(10.0, gain_db / 20.0);

        // input clipped where the polynomial's slope reaches zero
        peak = sqrt((3.0 * a3 + sqrt(9.0 * a3 * a3 - 20.0 * a5)) / (-10.0 * a5));
        x = min(max(V(in), -peak), peak);
        y = gain * x * (1.0 + a3 * x * x + a5 * x * x * x * x);

        // 50 ohm input, Thevenin output of 2 y behind 50 ohm
        I(in) <+ V(in) / rin;
        I(out) <+ (V(out) - 2.0 * y) / rout;

        // drain-like supply current, drawn from sup to ground
        I(sup) <+ iq + kq * abs(V(out));
    end
endmodule
