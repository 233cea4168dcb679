`include "constants.vams"
`include "disciplines.vams"

module lna_ota(vdd, vddb, vss, inp, inn, out, iref, rdy);
    inout vdd, vddb, vss, inp, inn, out, iref, rdy;
    electrical vdd, vddb, vss, inp, inn, out, iref, rdy;
    electrical first, second, noise;

    // small signal
    parameter real a0 = 1e4 from (1:inf);
    parameter real f1 = 1e4 from (0:inf);
    parameter real f2 = 1e8 from (0:inf);
    // nulling zero as a time constant, negative in the right half plane
    parameter real tz = 0;
    parameter real cinp = 0 from [0:inf);
    parameter real cinn = 0 from [0:inf);
    parameter real cdiff = 0 from [0:inf);
    parameter real vn = 0 from [0:inf);

    // large signal
    parameter real slew_rate = 2e8 from (0:inf);
    parameter real k2 = 0;
    parameter real k3 = 0;
    parameter real head_high = 0.2 from [0:inf);
    parameter real head_low = 0.2 from [0:inf);
    parameter real soft = 0.02 from (0:inf);
    parameter real rout = 10 from (0:inf);

    // supplies and bias
    parameter real iq = 2e-3 from [0:inf);
    parameter real iqb = 1e-4 from [0:inf);
    parameter real riref = 50e3 from (0:inf);
    parameter real vready = 2.45;

    real tau1, tau2, mid, high, low, vd, drive, y, z, span, reach;

    analog function real softplus;
        input u, width;
        real u, width;
        softplus = max(u, 0) + width * ln(1 + exp(-abs(u) / width));
    endfunction

    analog function real clamp;
        input u, low, high, width;
        real u, low, high, width;
        clamp = low + softplus(u - low, width) - softplus(u - high, width);
    endfunction

    analog begin
        tau1 = 1 / (`M_TWO_PI * f1);
        tau2 = 1 / (`M_TWO_PI * f2);
        mid = (V(vdd) + V(vss)) / 2;
        high = V(vdd) - head_high;
        low = V(vss) + head_low;
        span = V(vdd) - V(vss);

        // input capacitances and noise
        I(inp, vss) <+ cinp * ddt(V(inp, vss));
        I(inn, vss) <+ cinn * ddt(V(inn, vss));
        I(inp, inn) <+ cdiff * ddt(V(inp, inn));
        I(noise) <+ V(noise);
        I(noise) <+ white_noise(vn * vn, "input");
        vd = V(inp, inn) + V(noise);

        // first stage: tau1 dx/dt + x = a0 vd, its drive limited to the slew rate
        drive = slew_rate * tau1 * tanh(a0 * vd / (slew_rate * tau1));
        I(first) <+ tau1 * ddt(V(first)) + V(first) - drive;
        // held within the output range, as the Miller node is, so that overload does not wind up;
        // 1 V past the limit outweighs the largest drive a hundredfold
        reach = 0.55 * span;
        I(first) <+ 100 * slew_rate * tau1 * (softplus(V(first) - reach, soft) - softplus(-reach - V(first), soft));

        // second pole and the nulling zero: tau2 dy/dt + y = x + tz dx/dt
        I(second) <+ tau2 * ddt(V(second)) + V(second) - V(first) - tz * ddt(V(first));

        // output stage distortion, then the rails
        y = clamp(V(second), -span, span, soft);
        z = y + k2 * y * y + k3 * y * y * y;
        I(out, vss) <+ (V(out, vss) - (clamp(mid + z, low, high, soft) - V(vss))) / rout;

        // supplies, reference input and the ready flag
        I(vdd, vss) <+ iq;
        I(vddb, vss) <+ iqb;
        I(iref, vss) <+ V(iref, vss) / riref;
        I(rdy, vss) <+ (V(rdy, vss) - V(vddb, vss) / (1 + exp((vready - V(vddb, vss)) / 0.05))) / 1e3;
    end
endmodule
