`include "constants.vams"
`include "disciplines.vams"

module alcentro_ota(in_p, in_n, out_p, out_n, cm_target, ibias, vdd, vss);
    inout in_p, in_n, out_p, out_n, cm_target, ibias, vdd, vss;
    electrical in_p, in_n, out_p, out_n, cm_target, ibias, vdd, vss;
    electrical mid_p, mid_n, zero_p, zero_n, cm_filter, cm_control;

    // input pair
    parameter real c_in = 100e-15 from [0:inf);
    parameter real c_forward = 0.0 from [0:inf);
    parameter real i_tail = 50e-6 from (0:inf);
    parameter real gm1 = 0.4e-3 from (0:inf);
    parameter real v_offset = 0.0;

    // first-stage node
    parameter real v_mid = 0.75;
    parameter real r1 = 200e3 from (0:inf);
    parameter real c1 = 50e-15 from [0:inf);

    // miller network
    parameter real r_z = 5e3 from (0:inf);
    parameter real c_c = 0.5e-12 from (0:inf);

    // second stage, sink current fitted around (v_mid, v_out)
    parameter real v_out = 0.8;
    parameter real k00 = 0.0;
    parameter real k10 = 2e-3;
    parameter real k01 = 30e-6;
    parameter real k20 = 0.0;
    parameter real k11 = 0.0;
    parameter real k02 = 0.0;
    parameter real k30 = 0.0;
    parameter real k21 = 0.0;
    parameter real k12 = 0.0;
    parameter real k03 = 0.0;
    parameter real u_span = 0.03 from (0:inf);
    parameter real c_gs = 100e-15 from [0:inf);
    parameter real c_gd = 10e-15 from [0:inf);
    parameter real c_out = 50e-15 from [0:inf);

    // output swing
    parameter real v_low = 0.15;
    parameter real v_high = 1.65;
    parameter real g_clamp = 10e-3 from (0:inf);
    parameter real v_knee = 0.02 from (0:inf);

    // common-mode sense network
    parameter real g_sense = 1.7e-6 from [0:inf);
    parameter real c_sense = 0.2e-12 from [0:inf);
    parameter real c_sense_cm = 0.0 from [0:inf);

    // common-mode loop, cm_control per volt of output common-mode error
    parameter real a_cm = -1.0;
    parameter real a1_cm = 0.0;
    parameter real b1_cm = 1e-8 from [0:inf);
    parameter real b2_cm = 0.0 from [0:inf);
    parameter real g_load = 50e-6;

    // supply and reference
    parameter real i_supply = 0.5e-3 from [0:inf);
    parameter real r_ibias = 50e3 from (0:inf);

    real vid, i_side, u_p, u_n, w_p, w_n, v_cm, error_cm;

    analog function real sink;
        input u, w;
        real u, w;
        begin
            sink = k00 + k10*u + k01*w + k20*u*u + k11*u*w + k02*w*w
                 + k30*u*u*u + k21*u*u*w + k12*u*w*w + k03*w*w*w;
        end
    endfunction

    analog function real fold;
        input u, span;
        real u, span;
        begin
            if (u > span)
                fold = span + span*tanh((u - span)/span);
            else if (u < -span)
                fold = -span - span*tanh((-u - span)/span);
            else
                fold = u;
        end
    endfunction

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        // input pair
        I(in_p, vss) <+ c_in*ddt(V(in_p, vss));
        I(in_n, vss) <+ c_in*ddt(V(in_n, vss));
        vid = V(in_p, in_n) + v_offset;
        i_side = 0.5*i_tail*tanh(gm1*vid/i_tail);

        // first-stage nodes
        // the pair's drain charge follows its gate, a transcapacitance that feeds forward past gm1
        I(mid_p, vss) <+ -0.5*c_forward*ddt(vid);
        I(mid_n, vss) <+ 0.5*c_forward*ddt(vid);
        I(mid_p, vss) <+ i_side + g_load*V(cm_control, vss) + (V(mid_p, vss) - v_mid)/r1 + c1*ddt(V(mid_p, vss));
        I(mid_n, vss) <+ -i_side + g_load*V(cm_control, vss) + (V(mid_n, vss) - v_mid)/r1 + c1*ddt(V(mid_n, vss));

        // miller network
        I(mid_p, zero_p) <+ V(mid_p, zero_p)/r_z;
        I(mid_n, zero_n) <+ V(mid_n, zero_n)/r_z;
        I(zero_p, out_p) <+ c_c*ddt(V(zero_p, out_p));
        I(zero_n, out_n) <+ c_c*ddt(V(zero_n, out_n));

        // second stage
        // past the fit's span the mid excursion is folded, so that the cubic never runs far outside its fit
        u_p = fold(V(mid_p, vss) - v_mid, u_span);
        u_n = fold(V(mid_n, vss) - v_mid, u_span);
        w_p = V(out_p, vss) - v_out;
        w_n = V(out_n, vss) - v_out;
        I(out_p, vss) <+ sink(u_p, w_p);
        I(out_n, vss) <+ sink(u_n, w_n);
        I(mid_p, vss) <+ c_gs*ddt(V(mid_p, vss));
        I(mid_n, vss) <+ c_gs*ddt(V(mid_n, vss));
        I(mid_p, out_p) <+ c_gd*ddt(V(mid_p, out_p));
        I(mid_n, out_n) <+ c_gd*ddt(V(mid_n, out_n));
        I(out_p, vss) <+ c_out*ddt(V(out_p, vss));
        I(out_n, vss) <+ c_out*ddt(V(out_n, vss));

        // output swing
        I(out_p, vss) <+ g_clamp*v_knee*(softplus((V(out_p, vss) - v_high)/v_knee) - softplus((v_low - V(out_p, vss))/v_knee));
        I(out_n, vss) <+ g_clamp*v_knee*(softplus((V(out_n, vss) - v_high)/v_knee) - softplus((v_low - V(out_n, vss))/v_knee));

        // common-mode sense
        v_cm = 0.5*(V(out_p, vss) + V(out_n, vss));
        I(out_p, vss) <+ g_sense*(V(out_p, vss) - v_cm) + c_sense*ddt(V(out_p, vss) - v_cm) + c_sense_cm*ddt(v_cm);
        I(out_n, vss) <+ g_sense*(V(out_n, vss) - v_cm) + c_sense*ddt(V(out_n, vss) - v_cm) + c_sense_cm*ddt(v_cm);

        // common-mode loop, (1 + b1 s + b2 s^2) cm_control = (a + a1 s) error, on unit resistors
        error_cm = v_cm - V(cm_target, vss);
        I(cm_filter, vss) <+ V(cm_filter, vss) - ddt(V(cm_control, vss));
        I(cm_control, vss) <+ V(cm_control, vss) + b1_cm*V(cm_filter, vss) + b2_cm*ddt(V(cm_filter, vss))
                             - a_cm*error_cm - a1_cm*ddt(error_cm);

        // supply and reference
        I(vdd, vss) <+ i_supply;
        I(ibias, vss) <+ V(ibias, vss)/r_ibias;
    end
endmodule
