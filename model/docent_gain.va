// docent_gain: behavioural model of the whole amplifier, continuous-time only (OpenVAF)
// parameters are fitted per corner by the model bench (bench/model.py, docent/model_fit.py)

`include "constants.vams"
`include "disciplines.vams"

module docent_gain(VDD, VSS, INP, INN, OUTP, OUTN, VCM, IBIAS, G0, G1, G2, F0, F1, F2, T0, T1, T2, T3, T4, T5);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCM, IBIAS, G0, G1, G2, F0, F1, F2, T0, T1, T2, T3, T4, T5;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCM, IBIAS, G0, G1, G2, F0, F1, F2, T0, T1, T2, T3, T4, T5;
    electrical vgp, vgn, zdom, zsec;

    // resistor network
    parameter real runit = 20.0e3 from (0:inf);
    parameter real first = 0.98984 from (0:inf);
    // rf: the 32 units of Rf at F = 0, without its tap gate
    parameter real rf = 640.0e3 from (0:inf);
    parameter real ron0 = 1.0e3 from [0:inf);
    parameter real cvg = 0 from [0:inf);

    // core
    parameter real rx = 500 from (0:inf);
    parameter real zt = 64.0e6 from (0:inf);
    parameter real fp1 = 500 from (0:inf);
    parameter real fp2 = 2.0e6 from (0:inf);
    parameter real c3 = 0 from [0:inf);
    parameter real ro = 10 from (0:inf);

    // trim current divider
    parameter real rt = 1.06e6 from (0:inf);
    parameter real tw0 = 1, tw1 = 1, tw2 = 1, tw3 = 1, tw4 = 1, tw5 = 1, twt = 1;

    // supply current besides IBIAS, and the bias input as a resistor to VSS
    parameter real idd = 36e-6 from [0:inf);
    parameter real rbias = 500e3 from (0:inf);

    // source resistance that f3db_x32 assumes (the 200 ohm of the common conditions)
    parameter real rsrc = 200 from [0:inf);

    // positive ioff and voff raise Vod
    (*type="instance"*) parameter real ioff = 0;
    (*type="instance"*) parameter real voff = 0;
    (*type="instance"*) parameter real f3db_x32 = 0 from [0:inf);

    real half, code, fine, rf_units, r1, rf_path, rf0_path, ron, ip, in, vod, y, it, dtrim;
    real r1t, rpar, beta, t0, wp1, wp2, w3, x, yy;
    integer b0, b1, b2, b3, b4, b5;

    analog begin
        half = V(VDD, VSS) / 2;

        // gain code, 6 and 7 also x32
        code = (V(G0, VSS) > half ? 1 : 0) + (V(G1, VSS) > half ? 2 : 0) + (V(G2, VSS) > half ? 4 : 0);
        if (code > 5)
            code = 5;

        // fine code, 6 and 7 also +5 dB
        fine = (V(F0, VSS) > half ? 1 : 0) + (V(F1, VSS) > half ? 2 : 0) + (V(F2, VSS) > half ? 4 : 0);
        if (fine > 5)
            fine = 5;

        // Rf units at each fine tap
        if (fine == 0)
            rf_units = 32;
        else if (fine == 1)
            rf_units = 36;
        else if (fine == 2)
            rf_units = 40;
        else if (fine == 3)
            rf_units = 45;
        else if (fine == 4)
            rf_units = 51;
        else
            rf_units = 57;

        // R1(code) with its tap gate, Rf(fine) with its tap gate (the size of the code-0 gate)
        ron = ron0 / pow(2, code);
        r1 = (pow(2, 5 - code) - 1 + first) * runit + ron;
        rf_path = rf * rf_units / 32 + ron0;
        rf0_path = rf + ron0;

        // poles, or the dominant one placed for the x32 bandwidth asked
        // the placement takes the F = 0 feedback at every fine code, because the dominant pole is
        // the core's own: at F > 0 the bandwidth falls with the loop gain, as the transistors' does
        wp2 = `M_TWO_PI * fp2;
        if (f3db_x32 > 0) begin
            r1t = first * runit + ron0 / 32 + rsrc;
            rpar = r1t * rx / (r1t + rx);
            beta = rpar / (rx * (rf0_path + rpar));
            t0 = zt * beta;
            w3 = `M_TWO_PI * f3db_x32;
            yy = w3 / wp2;
            x = (t0 * yy + sqrt(t0 * t0 * yy * yy - (1 + yy * yy) * (yy * yy - (1 + t0) * (1 + t0)))) / (1 + yy * yy);
            wp1 = w3 / x;
        end else
            wp1 = `M_TWO_PI * fp1;

        // input and feedback resistors
        I(INP, vgp) <+ V(INP, vgp) / r1;
        I(INN, vgn) <+ V(INN, vgn) / r1;
        I(OUTN, vgp) <+ V(OUTN, vgp) / rf_path;
        I(OUTP, vgn) <+ V(OUTP, vgn) / rf_path;
        I(INP, vgp) <+ white_noise(4 * `P_K * $temperature / r1, "r1");
        I(INN, vgn) <+ white_noise(4 * `P_K * $temperature / r1, "r1");
        I(OUTN, vgp) <+ white_noise(4 * `P_K * $temperature / rf_path, "rf");
        I(OUTP, vgn) <+ white_noise(4 * `P_K * $temperature / rf_path, "rf");
        I(vgp) <+ cvg * ddt(V(vgp));
        I(vgn) <+ cvg * ddt(V(vgn));

        // virtual grounds: the followers take what enters through rx at VCM
        ip = (V(vgp, VCM) + voff / 2) / rx;
        in = (V(vgn, VCM) - voff / 2) / rx;
        I(vgp) <+ ip;
        I(vgn) <+ in;

        // trim: I_T = VCM / (2 R_T) split by T, raising T raises I(VGP) - I(VGN)
        b0 = V(T0, VSS) > half ? 1 : 0;
        b1 = V(T1, VSS) > half ? 1 : 0;
        b2 = V(T2, VSS) > half ? 1 : 0;
        b3 = V(T3, VSS) > half ? 1 : 0;
        b4 = V(T4, VSS) > half ? 1 : 0;
        b5 = V(T5, VSS) > half ? 1 : 0;
        it = V(VCM) / (2 * rt);
        dtrim = it / 64 * ((2 * b0 - 1) * tw0 + (2 * b1 - 1) * 2 * tw1 + (2 * b2 - 1) * 4 * tw2
                + (2 * b3 - 1) * 8 * tw3 + (2 * b4 - 1) * 16 * tw4 + (2 * b5 - 1) * 32 * tw5 - twt) + ioff;
        I(vgp) <+ (it - dtrim) / 2;
        I(vgn) <+ (it + dtrim) / 2;

        // transresistance with a dominant and a second pole
        I(zdom) <+ V(zdom) - zt * (ip - in) + ddt(V(zdom)) / wp1;
        I(zsec) <+ V(zsec) - V(zdom) + ddt(V(zsec)) / wp2;

        // cubic term, output common mode held at VCM
        y = V(zsec);
        vod = y - c3 * y * y * y;
        I(OUTP) <+ (V(OUTP, VCM) - vod / 2) / ro;
        I(OUTN) <+ (V(OUTN, VCM) + vod / 2) / ro;

        // supply and bias pins
        I(VDD, VSS) <+ idd;
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
