`include "constants.vams"
`include "disciplines.vams"

module wavrel(vdd, vss, in, out, vcm, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0, q1, q0, osc_en, osc);
    inout vdd, vss, in, out, vcm, osc;
    input trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0, q1, q0, osc_en;
    electrical vdd, vss, in, out, vcm, trim7, trim6, trim5, trim4, trim3, trim2, trim1, trim0, q1, q0, osc_en, osc;

    // bandpass states: y is out above signal ground, z its quadrature
    electrical y, z;

    // centre frequency: f0 = 1/(2 pi r_eff (c_fixed + code c_unit))
    parameter real r_eff = 54.3e3 from (0:inf);
    parameter real c_fixed = 16.6e-12 from (0:inf);
    parameter real c_unit = 143e-15 from (0:inf);

    // q pins and gain
    parameter real q_mid = 10.2 from (0:inf);
    parameter real q_step = 0.05 from [0:0.3];
    parameter real gain_db = 0;

    // calibration mode
    parameter real ratio = 0.9876 from (0.5:1.5);
    parameter real q_osc = 20 from (0:inf);
    parameter real amplitude = 0.17 from (0:inf);
    parameter real kick = 0.01;
    parameter real isolation = 1e-3 from [0:1];

    // terminals
    parameter real r_in = 584e3 from (0:inf);
    parameter real r_out = 100 from (0:inf);
    parameter real r_vcm = 10e3 from (0:inf);
    parameter real idd = 236e-6 from [0:inf);

    // logic threshold width, squarer gain and state scaling
    parameter real v_logic = 0.02 from (0:inf);
    parameter real v_square = 2e-3 from (0:inf);
    parameter real v_offset = 5e-3;
    parameter real g_state = 1e-6 from (0:inf);

    real supply, v_ground, code, q_code, enable, c_total, w0, w, q, h_in, limit, a;
    real bit7, bit6, bit5, bit4, bit3, bit2, bit1, bit0;

    analog function real level;
        input v, half, width;
        real v, half, width;
        begin
            level = 0.5 * (1 + tanh((v - half) / width));
        end
    endfunction

    analog begin
        supply = V(vdd, vss);
        v_ground = supply / 3;

        // digital pins
        bit7 = level(V(trim7, vss), supply / 2, v_logic);
        bit6 = level(V(trim6, vss), supply / 2, v_logic);
        bit5 = level(V(trim5, vss), supply / 2, v_logic);
        bit4 = level(V(trim4, vss), supply / 2, v_logic);
        bit3 = level(V(trim3, vss), supply / 2, v_logic);
        bit2 = level(V(trim2, vss), supply / 2, v_logic);
        bit1 = level(V(trim1, vss), supply / 2, v_logic);
        bit0 = level(V(trim0, vss), supply / 2, v_logic);
        code = 128 * bit7 + 64 * bit6 + 32 * bit5 + 16 * bit4 + 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0;
        q_code = 2 * level(V(q1, vss), supply / 2, v_logic) + level(V(q0, vss), supply / 2, v_logic);
        enable = level(V(osc_en, vss), supply / 2, v_logic);

        // array and q pins
        c_total = c_fixed + code * c_unit;
        w0 = 1 / (r_eff * c_total);
        q = q_mid * (1 + q_step * (q_code - 2));

        // osc_en moves the poles to w0 ratio, into the right half plane
        w = w0 * (1 - enable * (1 - ratio));
        a = amplitude / 2;
        limit = (1 - enable) * w / q * V(y) + enable * w / q_osc * (V(y) * V(y) * V(y) / (3 * a * a) - V(y));
        // gain_db is read from a 1 kohm source, which r_in divides
        h_in = pow(10, gain_db / 20) * (1 - enable * (1 - isolation)) * (r_in + 1e3) / r_in;

        // dy/dt = -w z - limit(y) + h_in w/q u + kick d(enable)/dt, dz/dt = w y
        I(y) <+ g_state / `M_TWO_PI / 1e5 * (ddt(V(y)) + w * V(z) + limit - h_in * w / q * (V(in, vss) - v_ground) - kick * ddt(enable));
        I(z) <+ g_state / `M_TWO_PI / 1e5 * (ddt(V(z)) - w * V(y));

        // terminals
        I(in, vss) <+ (V(in, vss) - v_ground) / r_in;
        I(out, vss) <+ (V(out, vss) - v_ground - V(y)) / r_out;
        I(vcm, vss) <+ (V(vcm, vss) - v_ground) / r_vcm;
        I(vdd, vss) <+ idd;

        // squarer against signal ground, off while osc_en is low; its threshold sits v_offset
        // above signal ground, as the upper trip point of a comparator with hysteresis, so
        // that a section at rest holds osc low rather than at mid-supply
        I(osc, vss) <+ (V(osc, vss) - supply * enable * level(V(y), v_offset, v_square)) / 100;
    end
endmodule
