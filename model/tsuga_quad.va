// tsuga-quad behavioural model

`include "disciplines.vams"
`include "constants.vams"

module tsuga_quad(vdd, vss, i1, xp, xn, yp, yn, out, code4, code3, code2, code1, code0);
    inout vdd, vss, i1, xp, xn, yp, yn, out, code4, code3, code2, code1, code0;
    electrical vdd, vss, i1, xp, xn, yp, yn, out, code4, code3, code2, code1, code0;
    electrical lag;

    // fitted at each corner by the model bench; the defaults are the tt fit
    parameter real g = 1.022;
    parameter real kq = 0.0035;
    parameter real xos = -71e-9;
    parameter real yos = 0.0;
    parameter real ioff = -6.8e-9;
    parameter real fp = 29.2e6 from (0:inf);
    parameter real lsb = 70.9e-9;

    // pins and supply
    parameter real vin = 0.633;
    parameter real rin = 9.76e3 from (0:inf);
    parameter real vbias = 0.884;
    parameter real rbias = 5e3 from (0:inf);
    parameter real idd = 167.5e-6;

    // squarer compression is referred to the full-scale input
    parameter real full_scale = 8e-6 from (0:inf);

    real x, y, bias, product, code;

    // A smooth threshold at half the supply keeps the code pins continuous
    analog function real logic;
        input v, supply;
        real v, supply;
        begin
            logic = 1.0 / (1.0 + exp(-(v - supply / 2.0) / 0.02));
        end
    endfunction

    analog begin
        // input pins, sensed as currents
        I(xp, vss) <+ (V(xp, vss) - vin) / rin;
        I(xn, vss) <+ (V(xn, vss) - vin) / rin;
        I(yp, vss) <+ (V(yp, vss) - vin) / rin;
        I(yn, vss) <+ (V(yn, vss) - vin) / rin;
        I(i1, vss) <+ (V(i1, vss) - vbias) / rbias;
        x = (V(xp, vss) - V(xn, vss)) / rin + xos;
        y = (V(yp, vss) - V(yn, vss)) / rin + yos;
        // Hold the bias current above 1 nA to avoid a division by zero before i1 is driven
        bias = max((V(i1, vss) - vbias) / rbias, 1e-9);

        // product with squarer compression
        product = g * x * y * (1.0 + kq * (x * x + y * y) / (full_scale * full_scale)) / (2.0 * bias);

        // trim code
        code = 16.0 * logic(V(code4, vss), V(vdd, vss)) + 8.0 * logic(V(code3, vss), V(vdd, vss))
             + 4.0 * logic(V(code2, vss), V(vdd, vss)) + 2.0 * logic(V(code1, vss), V(vdd, vss))
             + logic(V(code0, vss), V(vdd, vss));

        // one pole, with lag carrying the output in uA
        I(lag) <+ V(lag) - 1e6 * (product + ioff + lsb * (code - 16.0));
        I(lag) <+ ddt(V(lag) / (`M_TWO_PI * fp));

        // output into the load, supply current
        I(out, vss) <+ -1e-6 * V(lag);
        I(vdd, vss) <+ idd;
    end
endmodule
