`include "constants.vams"
`include "disciplines.vams"

module ulutia_tia(vdd, vss, ibias, pd, out, vref, range_lo);
    inout vdd, vss, ibias, pd, out, vref, range_lo;
    electrical vdd, vss, ibias, pd, out, vref, range_lo;
    electrical oa, s2, x1, x2, vrefi;

    // w ln(1 + exp(x/w)): zero far below 0, x far above, a corner of width w
    analog function real softplus;
        input x, w;
        real x, w;
        begin
            if (x / w > 40)
                softplus = x;
            else if (x / w < -40)
                softplus = 0;
            else
                softplus = w * ln(1 + exp(x / w));
        end
    endfunction

    // x between lo and hi, flat outside
    analog function real clamp;
        input x, lo, hi, w;
        real x, lo, hi, w;
        begin
            clamp = x - softplus(x - hi, w) + softplus(lo - x, w);
        end
    endfunction

    // 0 well below the threshold, 1 well above
    analog function real step;
        input x, w;
        real x, w;
        begin
            step = 0.5 * (1 + tanh(x / (2 * w)));
        end
    endfunction

    // opamp
    parameter real a0 = 6000 from (1:inf);
    parameter real p1 = 800 from (0:inf);
    parameter real p2 = 10e6 from (0:inf);
    parameter real z = 50e6 from (0:inf];
    parameter real cin = 1.2e-12 from [0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real vlo = 0.05 from [0:inf);
    parameter real vhi = 0.15 from [0:inf);
    parameter real vcorner = 0.02 from (0:inf);

    // feedback network
    parameter real r1 = 1e6 from (0:inf);
    parameter real cf1 = 2.4e-12 from [0:inf);
    parameter real cb1 = 0.6e-12 from [0:inf);
    parameter real r2 = 111e3 from (0:inf);
    parameter real cf2 = 3.9e-12 from [0:inf);
    parameter real cb2 = 0.07e-12 from [0:inf);
    parameter real coa = 0.1e-12 from [0:inf);
    parameter real cs2 = 0.1e-12 from [0:inf);
    parameter real cchannel = 0.8e-12 from [0:inf);
    parameter real ron_force = 600 from (0:inf);
    parameter real ron_sense = 2.5e3 from (0:inf);
    parameter real roff = 1e12 from (0:inf);
    parameter real vswitch = 0.03 from (0:inf);

    // reference and supply
    parameter real kref = 2.0 / 9.0 from (0:1);
    parameter real rref = 39e3 from (0:inf);
    parameter real cref = 20e-12 from [0:inf);
    parameter real iq = 63e-6 from [0:inf);
    parameter real rbias = 180e3 from (0:inf);

    // wires between the leaves
    parameter real cw_oa = 40e-15 from [0:inf);
    parameter real cw_pd = 10e-15 from [0:inf);
    parameter real cw_out = 20e-15 from [0:inf);

    real supply, mid, half, drive, x1max, vo, low_range, g_force, g_sense_high, g_sense_low;

    analog begin
        supply = V(vdd, vss);

        // reference: 2/9 of the rail through the divider's resistance and its capacitor
        I(vrefi, vss) <+ (V(vrefi, vss) - kref * supply) / rref;
        I(vrefi, vss) <+ ddt(cref * V(vrefi, vss));
        V(vref, vrefi) <+ 0;

        // opamp output range, from the rails
        mid = (vlo + supply - vhi) / 2;
        half = (supply - vhi - vlo) / 2;

        // first pole: x1 = a0 (vref - pd) / (1 + s/p1), held a little outside the output range
        x1max = half + 5 * vcorner;
        drive = a0 * V(vref, pd);
        I(x1) <+ V(x1) - drive + ddt(V(x1)) / (`M_TWO_PI * p1);
        I(x1) <+ 1e3 * (softplus(V(x1) - x1max, vcorner) - softplus(-x1max - V(x1), vcorner));

        // second pole and right-half-plane zero: x2 = x1 (1 - s/z) / (1 + s/p2)
        I(x2) <+ V(x2) + ddt(V(x2)) / (`M_TWO_PI * p2) - V(x1) + ddt(V(x1)) / (`M_TWO_PI * z);

        // output limits, then the output resistance
        vo = mid + clamp(V(x2), -half, half, vcorner);
        I(oa, vss) <+ (V(oa, vss) - vo) / rout;

        // input capacitance and wires
        I(pd, vss) <+ ddt((cin + cw_pd) * V(pd, vss));
        I(oa, vss) <+ ddt(cw_oa * V(oa, vss));
        I(out, vss) <+ ddt(cw_out * V(out, vss));

        // r1 and cf1, half the body of r1 at each end
        I(pd, oa) <+ V(pd, oa) / r1 + ddt(cf1 * V(pd, oa));
        I(pd, vss) <+ ddt(0.5 * cb1 * V(pd, vss));
        I(oa, vss) <+ ddt((0.5 * cb1 + coa) * V(oa, vss));

        // r2 and cf2 to s2, with the channel of f2 on s2 in the low range
        low_range = step(V(range_lo, vss) - supply / 2, vswitch);
        I(pd, s2) <+ V(pd, s2) / r2 + ddt(cf2 * V(pd, s2));
        I(pd, vss) <+ ddt(0.5 * cb2 * V(pd, vss));
        I(s2, vss) <+ ddt((0.5 * cb2 + cs2 + low_range * cchannel) * V(s2, vss));

        // switches: f2 joins s2 to oa in the low range, s1 or s2 senses the output
        g_force = low_range / ron_force + 1 / roff;
        g_sense_high = (1 - low_range) / ron_sense + 1 / roff;
        g_sense_low = low_range / ron_sense + 1 / roff;
        I(oa, s2) <+ g_force * V(oa, s2);
        I(oa, out) <+ g_sense_high * V(oa, out);
        I(s2, out) <+ g_sense_low * V(s2, out);

        // supply and bias pin
        I(vdd, vss) <+ iq;
        I(vdd, ibias) <+ V(vdd, ibias) / rbias;
    end
endmodule
