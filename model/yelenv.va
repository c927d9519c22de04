// yelenv detector as seen from the carrier's envelope
`include "disciplines.vams"
`include "constants.vams"

module yelenv_detector(env, cal, noise, vo, vav, vb, gndrf, state, dout);
    input env, cal, noise;
    inout vo, vav, vb, gndrf;
    output state, dout;
    electrical env, cal, noise, vo, vav, vb, gndrf, state, dout;

    // supply
    parameter real vdd = 1.8 from (0:inf);

    // input pair: EKV drain current, gate at VB plus the coupled half-carrier
    parameter real pair_ispec = 35e-6 from (0:inf);
    parameter real pair_vt = 0.64;
    parameter real pair_n = 1.47 from (0:inf);
    parameter real coupling = 0.94 from (0:inf);

    // load M3, a PMOS diode through RM-CM
    parameter real load_ispec = 10e-6 from (0:inf);
    parameter real load_vt = 0.7;
    parameter real load_n = 1.4 from (0:inf);
    parameter real rm = 400e3 from (0:inf);
    parameter real gout = 0.5e-6 from [0:inf);
    parameter real vo_ref = 1.0;
    parameter real cm = 4.4e-12 from (0:inf);
    parameter real cvo = 0.1e-12 from (0:inf);
    parameter real rshort = 5e3 from (0:inf);

    // error amplifier and CC, reception and CAL
    parameter real amp_centre = 1.01;
    parameter real amp_vb = 0.5;
    parameter real amp_vlin = 0.07 from (0:inf);
    parameter real amp_itail = 40e-9 from (0:inf);
    parameter real amp_rout = 1e9 from (0:inf);
    parameter real amp_vlin_cal = 0.07 from (0:inf);
    parameter real amp_itail_cal = 320e-9 from (0:inf);
    parameter real amp_rout_cal = 1.25e8 from (0:inf);
    parameter real cvb = 4e-12 from (0:inf);

    // comparator: window centre, half width and time constant of its state
    parameter real cmp_offset = 1e-3;
    parameter real cmp_half_window = 32e-3 from (0:inf);
    parameter real cmp_tau = 50e-9 from (0:inf);
    parameter real cmp_feedback = 2 from (1:inf);

    real ut, vg, x, ipair, iload, calon, itail, vlin, rout, iamp, vin, slope, s;
    integer k;

    analog begin
        ut = `P_K * $temperature / `P_Q;
        calon = V(cal) > vdd / 2 ? 1 : 0;

        // pair current averaged over one carrier period
        ipair = 0;
        for (k = 0; k < 12; k = k + 1) begin
            vg = V(vb) + coupling * V(env) / 2 * cos(`M_PI * (k + 0.5) / 12);
            x = (vg - pair_vt) / (2 * pair_n * ut);
            ipair = ipair + pair_ispec * pow(max(x, 0) + ln(1 + exp(-abs(x))), 2) / 12;
        end
        // the pair and M3 leave saturation as VO nears either rail
        I(vo, gndrf) <+ ipair * (1 - exp(-max(V(vo, gndrf), -10 * ut) / ut));

        // load
        x = (vdd - V(vav) - load_vt) / (2 * load_n * ut);
        iload = load_ispec * pow(max(x, 0) + ln(1 + exp(-abs(x))), 2)
                * (1 - exp(-max(vdd - V(vo), -10 * ut) / ut));
        I(vo) <+ -iload + gout * (V(vo) - vo_ref) + cvo * ddt(V(vo));
        I(vo, vav) <+ V(vo, vav) * (1 / rm + calon / rshort);
        I(vav) <+ cm * ddt(V(vav));

        // error amplifier into CC
        itail = calon ? amp_itail_cal : amp_itail;
        vlin = calon ? amp_vlin_cal : amp_vlin;
        rout = calon ? amp_rout_cal : amp_rout;
        iamp = itail * tanh((V(vav) - amp_centre) / vlin) - (V(vb) - amp_vb) / rout;
        I(vb) <+ -iamp + cvb * ddt(V(vb));

        // comparator state, bistable
        vin = V(vav) - V(vo) + V(noise);
        s = sqrt(1 - 1 / cmp_feedback);
        slope = (cmp_feedback * s - 0.5 * ln((1 + s) / (1 - s))) / cmp_half_window;
        I(state) <+ V(state) - tanh(slope * (vin - cmp_offset) + cmp_feedback * V(state))
                    + cmp_tau * ddt(V(state));
        V(dout) <+ vdd / 2 * (1 + tanh(10 * V(state)));
    end
endmodule
