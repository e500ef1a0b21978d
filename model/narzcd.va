// parameters ending in _f belong to the fast range, _l to the low-power range and _d to the
// discontinuous range; tools/model_bench.py fits the set of its run's range at each corner

`include "constants.vams"
`include "disciplines.vams"

module narzcd_va(VDD, VSS, INP, INM, FAST, DCM, HYS1, HYS0, IBIAS, OUT);
    inout VDD, VSS, INP, INM, FAST, DCM, HYS1, HYS0, IBIAS, OUT;
    electrical VDD, VSS, INP, INM, FAST, DCM, HYS1, HYS0, IBIAS, OUT;
    electrical pre, rate, slope, kick, shift, x, xb, range, range_dcm, supply;

    // internal nodes carry volts through this resistance, and rates in volts per tslope
    parameter real rnorm = 1e6 from (0:inf);
    parameter real tslope = 1e-9 from (0:inf);

    // range select and bias settling
    parameter real tau_range = 200e-9 from (0:inf);

    // reference input and supply current
    parameter real iref = 10e-6 from (0:inf);
    parameter real vref = 0.6 from (0:inf);
    parameter real vref_slope = 0.05 from (0:inf);
    parameter real idd_f = 220e-6 from [0:inf);
    parameter real idd_l = 40e-6 from [0:inf);
    parameter real idd_d = 40e-6 from [0:inf);
    parameter real icell_f = 10e-6 from [0:inf);
    parameter real icell_l = 2.7e-6 from [0:inf);
    parameter real icell_d = 2.7e-6 from [0:inf);

    // input capacitance and offset
    parameter real cin_f = 50e-15 from [0:inf);
    parameter real cin_l = 50e-15 from [0:inf);
    parameter real cin_d = 50e-15 from [0:inf);
    parameter real vos_f = 0;
    parameter real vos_l = 0;
    parameter real vos_d = 0;

    // hysteresis of codes 1 to 3 at the input, discontinuous range only, on with OUT high
    parameter real hys1_d = 5e-3 from [0:inf);
    parameter real hys2_d = 10e-3 from [0:inf);
    parameter real hys3_d = 17e-3 from [0:inf);
    parameter real hys_width = 0.1 from (0:inf);

    // supply coupling to the input: low- and high-frequency terms either side of a pole, and
    // an even-order term, so that a symmetric ripple can move the mean trip point
    parameter real vdd0 = 1.8 from (0:inf);
    parameter real fsup_f = 100e6 from (0:inf);
    parameter real fsup_l = 100e6 from (0:inf);
    parameter real fsup_d = 100e6 from (0:inf);
    parameter real ksup_f = 0;
    parameter real ksup_l = 0;
    parameter real ksup_d = 0;
    parameter real ksup_hf_f = 0;
    parameter real ksup_hf_l = 0;
    parameter real ksup_hf_d = 0;
    parameter real ksup2_f = 0;
    parameter real ksup2_l = 0;
    parameter real ksup2_d = 0;

    // preamplifier: gain, output limit, zero and complex pole pair with the cell,
    // and the kicks of X through the second stage's gate-drain capacitance
    parameter real a1_f = 4.7 from (0:inf);
    parameter real a1_l = 4.7 from (0:inf);
    parameter real a1_d = 4.7 from (0:inf);
    parameter real fz_f = 100e6 from (0:inf);
    parameter real fz_l = 50e6 from (0:inf);
    parameter real fz_d = 50e6 from (0:inf);
    parameter real f0_f = 125e6 from (0:inf);
    parameter real f0_l = 60e6 from (0:inf);
    parameter real f0_d = 60e6 from (0:inf);
    parameter real q_f = 0.64 from (0:inf);
    parameter real q_l = 0.64 from (0:inf);
    parameter real q_d = 0.64 from (0:inf);
    parameter real load_low_f = 0;
    parameter real load_low_l = 0;
    parameter real load_low_d = 0;
    parameter real load_high_f = 0;
    parameter real load_high_l = 0;
    parameter real load_high_d = 0;
    parameter real kick_f = 0;
    parameter real kick_l = 0;
    parameter real kick_d = 0;
    parameter real kick_low_f = 0;
    parameter real kick_low_l = 0;
    parameter real kick_low_d = 0;
    parameter real charge_share_f = 0;
    parameter real charge_share_l = 0;
    parameter real charge_share_d = 0;
    parameter real v1max_f = 0.6 from (0:inf);
    parameter real v1max_l = 0.6 from (0:inf);
    parameter real v1max_d = 0.6 from (0:inf);

    // second stage: transconductance, current limit, knees at both rails of X and
    // channel-length modulation of either side, capacitance at X
    parameter real vos2_f = 0;
    parameter real vos2_l = 0;
    parameter real vos2_d = 0;
    parameter real gm2_f = 0.7e-3 from (0:inf);
    parameter real gm2_l = 70e-6 from (0:inf);
    parameter real gm2_d = 70e-6 from (0:inf);
    parameter real i2_f = 120e-6 from (0:inf);
    parameter real i2_l = 8e-6 from (0:inf);
    parameter real i2_d = 8e-6 from (0:inf);
    parameter real xbal_f = 0.6 from (0:inf);
    parameter real xbal_l = 0.47 from (0:inf);
    parameter real xbal_d = 0.47 from (0:inf);
    parameter real xtop_f = 1.1 from (0:inf);
    parameter real xtop_l = 0.95 from (0:inf);
    parameter real xtop_d = 0.95 from (0:inf);
    parameter real knee_up_f = 0.2 from (0:inf);
    parameter real knee_up_l = 0.2 from (0:inf);
    parameter real knee_up_d = 0.2 from (0:inf);
    parameter real knee_down_f = 0.2 from (0:inf);
    parameter real knee_down_l = 0.2 from (0:inf);
    parameter real knee_down_d = 0.2 from (0:inf);
    parameter real clm_up_f = 0.3 from [0:inf);
    parameter real clm_up_l = 0.3 from [0:inf);
    parameter real clm_up_d = 0.3 from [0:inf);
    parameter real clm_down_f = 0.3 from [0:inf);
    parameter real clm_down_l = 0.3 from [0:inf);
    parameter real clm_down_d = 0.3 from [0:inf);
    parameter real cx_low_f = 40e-15 from (0:inf);
    parameter real cx_low_l = 40e-15 from (0:inf);
    parameter real cx_low_d = 40e-15 from (0:inf);
    parameter real cx_high_f = 40e-15 from (0:inf);
    parameter real cx_high_l = 40e-15 from (0:inf);
    parameter real cx_high_d = 40e-15 from (0:inf);

    // output stage: nmos on X in the EKV form, pull-up from PB3, capacitance at XB and
    // the nmos gate-drain capacitance between X and XB
    parameter real isn = 1e-6 from (0:inf);
    parameter real vtn = 0.5;
    parameter real nn = 1.3 from (0:inf);
    parameter real ut = 0.02585 from (0:inf);
    parameter real ipu_f = 14.5e-6 from (0:inf);
    parameter real ipu_l = 1.2e-6 from (0:inf);
    parameter real ipu_d = 1.2e-6 from (0:inf);
    parameter real lambda_pu_f = 0.1 from [0:inf);
    parameter real lambda_pu_l = 0.1 from [0:inf);
    parameter real lambda_pu_d = 0.1 from [0:inf);
    parameter real pu_knee = 0.15 from (0:inf);
    parameter real n_knee = 0.1 from (0:inf);
    parameter real cxb_low_f = 13e-15 from (0:inf);
    parameter real cxb_low_l = 13e-15 from (0:inf);
    parameter real cxb_low_d = 13e-15 from (0:inf);
    parameter real cxb_high_f = 13e-15 from (0:inf);
    parameter real cxb_high_l = 13e-15 from (0:inf);
    parameter real cxb_high_d = 13e-15 from (0:inf);
    parameter real cmiller_f = 0 from [0:inf);
    parameter real cmiller_l = 0 from [0:inf);
    parameter real cmiller_d = 0 from [0:inf);

    // kit inverter: threshold, drive either way, output capacitance
    parameter real vinv = 0.8 from (0:inf);
    parameter real vinv_width = 0.05 from (0:inf);
    parameter real ion_n = 500e-6 from (0:inf);
    parameter real ion_p = 200e-6 from (0:inf);
    parameter real out_knee = 0.2 from (0:inf);
    parameter real cout = 1e-15 from [0:inf);

    // low-power value moved towards the fast and discontinuous ones by their shares
    analog function real blend;
        input value_l, value_f, value_d, fast, dcm;
        real value_l, value_f, value_d, fast, dcm;
        blend = value_l + (value_f - value_l)*fast + (value_d - value_l)*dcm;
    endfunction

    // 1 + u, kept above zero by a softplus 0.02 wide, written without overflow
    analog function real length_factor;
        input u;
        real u;
        length_factor = 0.5*(1 + u + abs(1 + u)) + 0.02*ln(1 + exp(-abs(1 + u)/0.02));
    endfunction

    // ln(cosh(u)) without overflow far from the centre
    analog function real log_cosh;
        input u;
        real u;
        log_cosh = abs(u) + ln(1 + exp(-2*abs(u))) - ln(2);
    endfunction

    real vdd, select, select_dcm, fast, dcm, ratio, code1, code0, code_step, out_high, hysteresis;
    real cin, vos, fsup, ksup, ksup_hf, ksup2, a1, fz, f0, q, kick_gain, kick_low, charge_share, v1max;
    real vos2, gm2, i2, xbal, xtop, knee_up, knee_down, clm_up, clm_down, cx_low, cx_high, cxb_low, cxb_high, cmiller, ipu, lambda_pu, idd;
    real load_low, load_high, loading;
    real deviation, vid, drive, out1, steer, vx, vxb, pull_up, pull_down, sink, switched;

    analog begin
        // every capacitance sits inside ddt as a charge, since a range-dependent factor outside
        // it makes OpenVAF add implicit equations that stall the time step
        vdd = V(VDD, VSS);

        // range, settling with the bias lines; DCM wins whatever FAST is
        select_dcm = 0.5*(1 + tanh((V(DCM, VSS) - 0.5*vdd)/0.05));
        select = 0.5*(1 + tanh((V(FAST, VSS) - 0.5*vdd)/0.05))*(1 - select_dcm);
        I(range, VSS) <+ (V(range, VSS) - select)/rnorm + ddt(tau_range/rnorm*V(range, VSS));
        I(range_dcm, VSS) <+ (V(range_dcm, VSS) - select_dcm)/rnorm + ddt(tau_range/rnorm*V(range_dcm, VSS));
        fast = V(range, VSS);
        dcm = V(range_dcm, VSS);

        cin = blend(cin_l, cin_f, cin_d, fast, dcm);
        vos = blend(vos_l, vos_f, vos_d, fast, dcm);
        fsup = blend(fsup_l, fsup_f, fsup_d, fast, dcm);
        ksup = blend(ksup_l, ksup_f, ksup_d, fast, dcm);
        ksup_hf = blend(ksup_hf_l, ksup_hf_f, ksup_hf_d, fast, dcm);
        ksup2 = blend(ksup2_l, ksup2_f, ksup2_d, fast, dcm);
        a1 = blend(a1_l, a1_f, a1_d, fast, dcm);
        fz = blend(fz_l, fz_f, fz_d, fast, dcm);
        f0 = blend(f0_l, f0_f, f0_d, fast, dcm);
        q = blend(q_l, q_f, q_d, fast, dcm);
        kick_gain = blend(kick_l, kick_f, kick_d, fast, dcm);
        kick_low = blend(kick_low_l, kick_low_f, kick_low_d, fast, dcm);
        charge_share = blend(charge_share_l, charge_share_f, charge_share_d, fast, dcm);
        v1max = blend(v1max_l, v1max_f, v1max_d, fast, dcm);
        vos2 = blend(vos2_l, vos2_f, vos2_d, fast, dcm);
        gm2 = blend(gm2_l, gm2_f, gm2_d, fast, dcm);
        i2 = blend(i2_l, i2_f, i2_d, fast, dcm);
        knee_up = blend(knee_up_l, knee_up_f, knee_up_d, fast, dcm);
        knee_down = blend(knee_down_l, knee_down_f, knee_down_d, fast, dcm);
        clm_up = blend(clm_up_l, clm_up_f, clm_up_d, fast, dcm);
        clm_down = blend(clm_down_l, clm_down_f, clm_down_d, fast, dcm);
        xbal = blend(xbal_l, xbal_f, xbal_d, fast, dcm);
        xtop = blend(xtop_l, xtop_f, xtop_d, fast, dcm);
        cx_low = blend(cx_low_l, cx_low_f, cx_low_d, fast, dcm);
        cx_high = blend(cx_high_l, cx_high_f, cx_high_d, fast, dcm);
        cxb_low = blend(cxb_low_l, cxb_low_f, cxb_low_d, fast, dcm);
        cxb_high = blend(cxb_high_l, cxb_high_f, cxb_high_d, fast, dcm);
        cmiller = blend(cmiller_l, cmiller_f, cmiller_d, fast, dcm);
        load_low = blend(load_low_l, load_low_f, load_low_d, fast, dcm);
        load_high = blend(load_high_l, load_high_f, load_high_d, fast, dcm);
        ipu = blend(ipu_l, ipu_f, ipu_d, fast, dcm);
        lambda_pu = blend(lambda_pu_l, lambda_pu_f, lambda_pu_d, fast, dcm);
        idd = blend(idd_l + icell_l, idd_f + icell_f, idd_d + icell_d, fast, dcm);

        // reference diode; every current follows the reference
        ratio = limexp((V(IBIAS, VSS) - vref)/vref_slope);
        I(IBIAS, VSS) <+ iref*ratio;
        I(VDD, VSS) <+ idd*ratio;

        // supply deviation through its pole, into the input offset
        deviation = vdd - vdd0;
        I(supply, VSS) <+ (V(supply, VSS) - deviation)/rnorm + ddt(V(supply, VSS)/(`M_TWO_PI*fsup*rnorm));

        // hysteresis: the code's step at the input while OUT is high, discontinuous range only;
        // code 3 shorts both segments, so its step is its own and not the sum of the other two
        code1 = 0.5*(1 + tanh((V(HYS1, VSS) - 0.5*vdd)/0.05));
        code0 = 0.5*(1 + tanh((V(HYS0, VSS) - 0.5*vdd)/0.05));
        code_step = hys1_d*(1 - code1)*code0 + hys2_d*code1*(1 - code0) + hys3_d*code1*code0;
        out_high = 0.5*(1 + tanh((V(OUT, VSS) - 0.5*vdd)/hys_width));
        hysteresis = dcm*code_step*out_high;

        // inputs
        I(INP, VSS) <+ ddt(cin*V(INP, VSS));
        I(INM, VSS) <+ ddt(cin*V(INM, VSS));

        // preamplifier, tanh-limited into a zero and a complex pole pair; the second state is
        // the rate of the first over the natural frequency
        vid = V(INP, INM) - vos + hysteresis - ksup*V(supply, VSS) - ksup_hf*(deviation - V(supply, VSS))
            - ksup2*V(supply, VSS)*V(supply, VSS);
        drive = v1max*tanh(a1*vid/v1max);
        vx = V(x, VSS);
        loading = 1 + load_low + (load_high - load_low)*0.5*(1 + tanh((vx - 0.5*(xbal + xtop))/0.05));
        // the loading multiplies the rate of the output, and a fitted share of its change comes
        // back as charge. X kicks the output over its whole range and more over its upper range,
        // where the pair device on OM is in triode. The rates sit on their own nodes (in volts per
        // tslope), since a factor outside ddt stalls the time step.
        I(slope, VSS) <+ V(slope, VSS)/rnorm - ddt(tslope*V(pre, VSS))/rnorm;
        I(kick, VSS) <+ V(kick, VSS)/rnorm
            - ddt(tslope*(kick_low*vx + kick_gain*0.05*ln(1 + limexp((vx - 0.5*(xbal + xtop))/0.05))))/rnorm;
        I(shift, VSS) <+ V(shift, VSS)/rnorm - ddt(tslope*loading)/rnorm;
        I(pre, VSS) <+ (loading*V(slope, VSS) + V(kick, VSS) + charge_share*V(pre, VSS)*V(shift, VSS))
                       /(tslope*`M_TWO_PI*f0*rnorm) - V(rate, VSS)/rnorm;
        I(rate, VSS) <+ ddt(V(rate, VSS)/(`M_TWO_PI*f0*rnorm)) - (drive - V(pre, VSS) - V(rate, VSS)/q)/rnorm;
        out1 = V(pre, VSS) + f0/fz*V(rate, VSS);

        // second stage, tail current steered by the pair into X and mirrored back; the length
        // factors stay positive, since one that turned negative beyond a rail made a second
        // balance of X there, which an operating point found at -0.48 V
        steer = tanh(gm2*(out1 - vos2)/(i2*ratio));
        pull_up = 0.5*i2*ratio*(1 + steer)*tanh((xtop - vx)/knee_up)*length_factor(clm_up*(xbal - vx));
        pull_down = 0.5*i2*ratio*(1 - steer)*tanh(vx/knee_down)*length_factor(clm_down*(vx - xbal));
        I(x, VSS) <+ pull_down - pull_up
            + ddt(cx_low*vx + (cx_high - cx_low)*0.5*(vx + 0.05*log_cosh((vx - xbal)/0.05)));

        // output stage
        vxb = V(xb, VSS);
        sink = isn*pow(ln(1 + limexp((vx - vtn)/(2*nn*ut))), 2)*tanh(vxb/n_knee);
        pull_up = ipu*ratio*(1 + lambda_pu*(vinv - vxb))*tanh((vdd - vxb)/pu_knee);
        I(xb, VSS) <+ sink - pull_up
            + ddt(cxb_low*vxb + (cxb_high - cxb_low)*0.5*(vxb + 0.05*log_cosh((vxb - vinv)/0.05)));
        I(x, xb) <+ ddt(cmiller*V(x, xb));

        // kit inverter
        switched = 0.5*(1 + tanh((vxb - vinv)/vinv_width));

        I(OUT, VSS) <+ ion_n*switched*tanh(V(OUT, VSS)/out_knee) - ion_p*(1 - switched)*tanh(V(VDD, OUT)/out_knee) + ddt(cout*V(OUT, VSS));
    end
endmodule
