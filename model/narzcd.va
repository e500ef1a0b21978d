// parameters ending in _f belong to the fast range and those ending in _l to the low-power
// range; tools/model_bench.py fits both at each corner

`include "constants.vams"
`include "disciplines.vams"

module narzcd_va(VDD, VSS, INP, INM, FAST, IBIAS, OUT);
    inout VDD, VSS, INP, INM, FAST, IBIAS, OUT;
    electrical VDD, VSS, INP, INM, FAST, IBIAS, OUT;
    electrical pre, rate, slope, kick, shift, x, xb, range, supply;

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
    parameter real icell_f = 10e-6 from [0:inf);
    parameter real icell_l = 2.7e-6 from [0:inf);

    // input capacitance and offset
    parameter real cin_f = 50e-15 from [0:inf);
    parameter real cin_l = 50e-15 from [0:inf);
    parameter real vos_f = 0;
    parameter real vos_l = 0;

    // supply coupling to the input: low- and high-frequency terms either side of a pole, and
    // an even-order term, so that a symmetric ripple can move the mean trip point
    parameter real vdd0 = 1.8 from (0:inf);
    parameter real fsup_f = 100e6 from (0:inf);
    parameter real fsup_l = 100e6 from (0:inf);
    parameter real ksup_f = 0;
    parameter real ksup_l = 0;
    parameter real ksup_hf_f = 0;
    parameter real ksup_hf_l = 0;
    parameter real ksup2_f = 0;
    parameter real ksup2_l = 0;

    // preamplifier: gain, output limit, zero and complex pole pair with the cell,
    // and the kick of X through the second stage's gate-drain capacitance
    parameter real a1_f = 4.7 from (0:inf);
    parameter real a1_l = 4.7 from (0:inf);
    parameter real fz_f = 100e6 from (0:inf);
    parameter real fz_l = 50e6 from (0:inf);
    parameter real f0_f = 125e6 from (0:inf);
    parameter real f0_l = 60e6 from (0:inf);
    parameter real q_f = 0.64 from (0:inf);
    parameter real q_l = 0.64 from (0:inf);
    parameter real load_low_f = 0;
    parameter real load_low_l = 0;
    parameter real load_high_f = 0;
    parameter real load_high_l = 0;
    parameter real kick_f = 0;
    parameter real kick_l = 0;
    parameter real charge_share_f = 0;
    parameter real charge_share_l = 0;
    parameter real v1max_f = 0.6 from (0:inf);
    parameter real v1max_l = 0.6 from (0:inf);

    // second stage: transconductance, current limit, knees at both rails of X and
    // channel-length modulation of either side, capacitance at X
    parameter real vos2_f = 0;
    parameter real vos2_l = 0;
    parameter real gm2_f = 0.7e-3 from (0:inf);
    parameter real gm2_l = 70e-6 from (0:inf);
    parameter real i2_f = 120e-6 from (0:inf);
    parameter real i2_l = 8e-6 from (0:inf);
    parameter real xbal_f = 0.6 from (0:inf);
    parameter real xbal_l = 0.47 from (0:inf);
    parameter real xtop_f = 1.1 from (0:inf);
    parameter real xtop_l = 0.95 from (0:inf);
    parameter real knee_up_f = 0.2 from (0:inf);
    parameter real knee_up_l = 0.2 from (0:inf);
    parameter real knee_down_f = 0.2 from (0:inf);
    parameter real knee_down_l = 0.2 from (0:inf);
    parameter real clm_up_f = 0.3 from [0:inf);
    parameter real clm_up_l = 0.3 from [0:inf);
    parameter real clm_down_f = 0.3 from [0:inf);
    parameter real clm_down_l = 0.3 from [0:inf);
    parameter real cx_low_f = 40e-15 from (0:inf);
    parameter real cx_low_l = 40e-15 from (0:inf);
    parameter real cx_high_f = 40e-15 from (0:inf);
    parameter real cx_high_l = 40e-15 from (0:inf);

    // output stage: nmos on X in the EKV form, pull-up from PB3, capacitance at XB
    parameter real isn = 1e-6 from (0:inf);
    parameter real vtn = 0.5;
    parameter real nn = 1.3 from (0:inf);
    parameter real ut = 0.02585 from (0:inf);
    parameter real ipu_f = 14.5e-6 from (0:inf);
    parameter real ipu_l = 1.2e-6 from (0:inf);
    parameter real lambda_pu_f = 0.1 from [0:inf);
    parameter real lambda_pu_l = 0.1 from [0:inf);
    parameter real pu_knee = 0.15 from (0:inf);
    parameter real n_knee = 0.1 from (0:inf);
    parameter real cxb_low_f = 13e-15 from (0:inf);
    parameter real cxb_low_l = 13e-15 from (0:inf);
    parameter real cxb_high_f = 13e-15 from (0:inf);
    parameter real cxb_high_l = 13e-15 from (0:inf);

    // kit inverter: threshold, drive either way, output capacitance
    parameter real vinv = 0.8 from (0:inf);
    parameter real vinv_width = 0.05 from (0:inf);
    parameter real ion_n = 500e-6 from (0:inf);
    parameter real ion_p = 200e-6 from (0:inf);
    parameter real out_knee = 0.2 from (0:inf);
    parameter real cout = 1e-15 from [0:inf);

    // ln(cosh(u)) without overflow far from the centre
    analog function real log_cosh;
        input u;
        real u;
        log_cosh = abs(u) + ln(1 + exp(-2*abs(u))) - ln(2);
    endfunction

    real vdd, select, fast, ratio;
    real cin, vos, fsup, ksup, ksup_hf, ksup2, a1, fz, f0, q, kick_gain, charge_share, v1max;
    real vos2, gm2, i2, xbal, xtop, knee_up, knee_down, clm_up, clm_down, cx_low, cx_high, cxb_low, cxb_high, ipu, lambda_pu, idd;
    real load_low, load_high, loading;
    real deviation, vid, drive, out1, steer, vx, vxb, pull_up, pull_down, sink, switched;

    analog begin
        // every capacitance sits inside ddt as a charge, since a range-dependent factor outside
        // it makes OpenVAF add implicit equations that stall the time step
        vdd = V(VDD, VSS);

        // range, settling with the bias lines
        select = 0.5*(1 + tanh((V(FAST, VSS) - 0.5*vdd)/0.05));
        I(range, VSS) <+ (V(range, VSS) - select)/rnorm + ddt(tau_range/rnorm*V(range, VSS));
        fast = V(range, VSS);

        cin = cin_l + (cin_f - cin_l)*fast;
        vos = vos_l + (vos_f - vos_l)*fast;
        fsup = fsup_l + (fsup_f - fsup_l)*fast;
        ksup = ksup_l + (ksup_f - ksup_l)*fast;
        ksup_hf = ksup_hf_l + (ksup_hf_f - ksup_hf_l)*fast;
        ksup2 = ksup2_l + (ksup2_f - ksup2_l)*fast;
        a1 = a1_l + (a1_f - a1_l)*fast;
        fz = fz_l + (fz_f - fz_l)*fast;
        f0 = f0_l + (f0_f - f0_l)*fast;
        q = q_l + (q_f - q_l)*fast;
        kick_gain = kick_l + (kick_f - kick_l)*fast;
        charge_share = charge_share_l + (charge_share_f - charge_share_l)*fast;
        v1max = v1max_l + (v1max_f - v1max_l)*fast;
        vos2 = vos2_l + (vos2_f - vos2_l)*fast;
        gm2 = gm2_l + (gm2_f - gm2_l)*fast;
        i2 = i2_l + (i2_f - i2_l)*fast;
        knee_up = knee_up_l + (knee_up_f - knee_up_l)*fast;
        knee_down = knee_down_l + (knee_down_f - knee_down_l)*fast;
        clm_up = clm_up_l + (clm_up_f - clm_up_l)*fast;
        clm_down = clm_down_l + (clm_down_f - clm_down_l)*fast;
        xbal = xbal_l + (xbal_f - xbal_l)*fast;
        xtop = xtop_l + (xtop_f - xtop_l)*fast;
        cx_low = cx_low_l + (cx_low_f - cx_low_l)*fast;
        cx_high = cx_high_l + (cx_high_f - cx_high_l)*fast;
        cxb_low = cxb_low_l + (cxb_low_f - cxb_low_l)*fast;
        cxb_high = cxb_high_l + (cxb_high_f - cxb_high_l)*fast;
        load_low = load_low_l + (load_low_f - load_low_l)*fast;
        load_high = load_high_l + (load_high_f - load_high_l)*fast;
        ipu = ipu_l + (ipu_f - ipu_l)*fast;
        lambda_pu = lambda_pu_l + (lambda_pu_f - lambda_pu_l)*fast;
        idd = idd_l + (idd_f - idd_l)*fast + icell_l + (icell_f - icell_l)*fast;

        // reference diode; every current follows the reference
        ratio = limexp((V(IBIAS, VSS) - vref)/vref_slope);
        I(IBIAS, VSS) <+ iref*ratio;
        I(VDD, VSS) <+ idd*ratio;

        // supply deviation through its pole, into the input offset
        deviation = vdd - vdd0;
        I(supply, VSS) <+ (V(supply, VSS) - deviation)/rnorm + ddt(V(supply, VSS)/(`M_TWO_PI*fsup*rnorm));

        // inputs
        I(INP, VSS) <+ ddt(cin*V(INP, VSS));
        I(INM, VSS) <+ ddt(cin*V(INM, VSS));

        // preamplifier, tanh-limited into a zero and a complex pole pair; the second state is
        // the rate of the first over the natural frequency
        vid = V(INP, INM) - vos - ksup*V(supply, VSS) - ksup_hf*(deviation - V(supply, VSS))
            - ksup2*V(supply, VSS)*V(supply, VSS);
        drive = v1max*tanh(a1*vid/v1max);
        vx = V(x, VSS);
        loading = 1 + load_low + (load_high - load_low)*0.5*(1 + tanh((vx - 0.5*(xbal + xtop))/0.05));
        // the loading multiplies the rate of the output, and a fitted share of its change comes
        // back as charge; X kicks the output only over its upper range, where the pair device on
        // OM is in triode; the rates sit on their own nodes (in volts per tslope), since a factor
        // outside ddt stalls the time step
        I(slope, VSS) <+ V(slope, VSS)/rnorm - ddt(tslope*V(pre, VSS))/rnorm;
        I(kick, VSS) <+ V(kick, VSS)/rnorm - ddt(tslope*kick_gain*0.05*ln(1 + limexp((vx - 0.5*(xbal + xtop))/0.05)))/rnorm;
        I(shift, VSS) <+ V(shift, VSS)/rnorm - ddt(tslope*loading)/rnorm;
        I(pre, VSS) <+ (loading*V(slope, VSS) + V(kick, VSS) + charge_share*V(pre, VSS)*V(shift, VSS))
                       /(tslope*`M_TWO_PI*f0*rnorm) - V(rate, VSS)/rnorm;
        I(rate, VSS) <+ ddt(V(rate, VSS)/(`M_TWO_PI*f0*rnorm)) - (drive - V(pre, VSS) - V(rate, VSS)/q)/rnorm;
        out1 = V(pre, VSS) + f0/fz*V(rate, VSS);

        // second stage, tail current steered by the pair into X and mirrored back
        steer = tanh(gm2*(out1 - vos2)/(i2*ratio));
        pull_up = 0.5*i2*ratio*(1 + steer)*tanh((xtop - vx)/knee_up)*(1 + clm_up*(xbal - vx));
        pull_down = 0.5*i2*ratio*(1 - steer)*tanh(vx/knee_down)*(1 + clm_down*(vx - xbal));
        I(x, VSS) <+ pull_down - pull_up
            + ddt(cx_low*vx + (cx_high - cx_low)*0.5*(vx + 0.05*log_cosh((vx - xbal)/0.05)));

        // output stage
        vxb = V(xb, VSS);
        sink = isn*pow(ln(1 + limexp((vx - vtn)/(2*nn*ut))), 2)*tanh(vxb/n_knee);
        pull_up = ipu*ratio*(1 + lambda_pu*(vinv - vxb))*tanh((vdd - vxb)/pu_knee);
        I(xb, VSS) <+ sink - pull_up
            + ddt(cxb_low*vxb + (cxb_high - cxb_low)*0.5*(vxb + 0.05*log_cosh((vxb - vinv)/0.05)));

        // kit inverter
        switched = 0.5*(1 + tanh((vxb - vinv)/vinv_width));

        I(OUT, VSS) <+ ion_n*switched*tanh(V(OUT, VSS)/out_knee) - ion_p*(1 - switched)*tanh(V(VDD, OUT)/out_knee) + ddt(cout*V(OUT, VSS));
    end
endmodule
