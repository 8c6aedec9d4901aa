`include "constants.vams"
`include "disciplines.vams"

module ldo(vin, vref, vout, vss);
    inout vin, vref, vout, vss;
    electrical vin, vref, vout, vss;
    electrical n1, nd, cz, cn, pg, sense;

    // divider
    parameter real divider_ratio = 0.8333 from (0:1);
    parameter real divider_ohm = 400e3 from (0:inf);

    // input pair and mirror
    parameter real pair_gm_s = 2.6e-6 from (0:inf);
    parameter real pair_max_a = 2.5e-6 from (0:inf);
    parameter real mirror_gm_s = 42e-6 from (0:inf);
    parameter real mirror_vsg_v = 0.76 from (0:inf);
    parameter real nd_f = 0.5e-12 from [0:inf);

    // amplifier output n1 and its shunt
    parameter real amp_ohm = 34e6 from (0:inf);
    parameter real amp_vsg_v = 0.78 from (0:inf);
    parameter real amp_f = 0.27e-12 from [0:inf);
    parameter real shunt_ohm = 830e3 from (0:inf);
    parameter real shunt_f = 1.4e-12 from (0:inf);

    // compensation
    parameter real cc_f = 10e-12 from (0:inf);
    parameter real rz_ohm = 10e3 from (0:inf);
    parameter real cm_f = 20e-12 from (0:inf);

    // stage 2, pmos on n1 against a fixed sink
    parameter real stage2_sink_a = 0.33e-6 from (0:inf);
    parameter real stage2_vt_v = 0.7 from (0:inf);
    parameter real stage2_slope = 1.3 from (0:inf);
    parameter real stage2_spec_a = 1e-6 from (0:inf);

    // boost, sensor from n1 with its gate on nd into a diode mirrored onto pg
    parameter real sensor_vt_v = 0.7 from (-inf:inf);
    parameter real sensor_slope = 1.3 from (0:inf);
    parameter real sensor_spec_a = 1e-6 from (0:inf);
    parameter real sense_f = 0.3e-12 from (0:inf);
    parameter real boost_vt_v = 0.5 from (-inf:inf);
    parameter real boost_slope = 1.3 from (0:inf);
    parameter real boost_spec_a = 10e-6 from (0:inf);
    parameter real boost_max_a = 60e-6 from (0:inf);
    parameter real boost_gain = 15 from (0:inf);

    // pass device
    parameter real pass_vt_v = 0.6 from (0:inf);
    parameter real pass_slope = 1.3 from (0:inf);
    parameter real pass_spec_a = 1e-3 from (0:inf);
    parameter real pg_f = 2.5e-12 from [0:inf);
    parameter real out_f = 0.8e-12 from [0:inf);

    real error, pair, mirror, sensor, boost, stage2, pass;

    // interpolated mos current, weak to strong inversion
    analog function real ekv;
        input vgs, vt, slope, spec;
        real vgs, vt, slope, spec, x;
        begin
            x = (vgs - vt) / (2 * slope * $vt);
            if (x > 40)
                ekv = spec * x * x;
            else
                ekv = spec * pow(ln(1 + exp(x)), 2);
        end
    endfunction

    analog begin
        error = V(vref, vss) - divider_ratio * V(vout, vss);
        pair = pair_max_a * tanh(pair_gm_s * error / pair_max_a);

        // mirror diode nd and the cc branch
        mirror = mirror_gm_s * (V(vin, nd) - mirror_vsg_v);
        I(vin, nd) <+ mirror + nd_f * ddt(V(vin, nd));
        I(nd, vss) <+ pair / 2;
        I(nd, cz) <+ V(nd, cz) / rz_ohm;
        I(cz, vout) <+ cc_f * ddt(V(cz, vout));

        // amplifier output
        sensor = ekv(V(n1, nd), sensor_vt_v, sensor_slope, sensor_spec_a);
        I(n1, sense) <+ sensor;
        boost = ekv(V(sense, vss), boost_vt_v, boost_slope, boost_spec_a);
        boost = pow(pow(boost + 1e-18, -4) + pow(boost_max_a, -4), -0.25);
        I(sense, vss) <+ boost / boost_gain + sense_f * ddt(V(sense, vss));
        I(vin, n1) <+ mirror + pair / 2;
        I(n1, vss) <+ (V(n1, vin) + amp_vsg_v) / amp_ohm;
        I(n1, vin) <+ amp_f * ddt(V(n1, vin));
        I(n1, cn) <+ V(n1, cn) / shunt_ohm;
        I(cn, vss) <+ shunt_f * ddt(V(cn, vss));

        // n1 stays between the rails
        I(n1, vin) <+ 1e-9 * limexp(V(n1, vin) / 0.05);
        I(vss, n1) <+ 1e-9 * limexp((0.2 - V(n1, vss)) / 0.05);

        // pass gate
        stage2 = ekv(V(vin, n1), stage2_vt_v, stage2_slope, stage2_spec_a);
        I(vin, pg) <+ stage2 * tanh(V(vin, pg) / 0.1);
        I(pg, vss) <+ (stage2_sink_a + boost) * tanh(V(pg, vss) / 0.1);
        I(pg, vin) <+ pg_f * ddt(V(pg, vin));
        I(pg, vout) <+ cm_f * ddt(V(pg, vout));
        I(pg, vin) <+ 1e-9 * limexp(V(pg, vin) / 0.05);

        // keeps pg defined where stage 2 and the sink are both off
        I(pg, vin) <+ 1e-12 * V(pg, vin);

        // output
        pass = ekv(V(vin, pg), pass_vt_v, pass_slope, pass_spec_a)
            - ekv(V(vout, pg), pass_vt_v, pass_slope, pass_spec_a);
        I(vin, vout) <+ pass;
        I(vout, vin) <+ out_f * ddt(V(vout, vin));
        I(vout, vss) <+ V(vout, vss) / divider_ohm;
    end
endmodule
