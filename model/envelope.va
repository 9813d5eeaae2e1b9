// priclasse envelope model: VDD in, output amplitude (V) and phase (deg) out

`include "disciplines.vams"
`include "constants.vams"

module envelope(vdd, amplitude, phase);
    inout vdd, amplitude, phase;
    electrical vdd, amplitude, phase;
    electrical vg;

    // gate loop
    parameter real vrep = 0.8;
    parameter real tau = 5e-9 from (0:inf);
    parameter real rate_up = 50e6 from (0:inf);
    parameter real rate_down = 50e6 from (0:inf);

    // switch pair on-resistance and drain capacitance
    parameter real rm1 = 0.7 from [0:inf);
    parameter real rm2 = 1.0 from [0:inf);
    parameter real vt2 = 0.7;
    parameter real kmid = 0.0;
    parameter real cd1 = 1.8e-12 from [0:inf);
    parameter real mj = 0.1;

    // output network at the carrier
    parameter real freq = 2.6e9 from (0:inf);
    parameter real lfeed = 1.7e-9 from (0:inf);
    parameter real lseries = 2e-9 from (0:inf);
    parameter real qcoil = 10 from (0:inf);
    parameter real c0 = 5.4e-12 from (0:inf);
    parameter real cshunt = 0.9e-12 from [0:inf);
    parameter real cmatch = 1.2e-12 from [0:inf);
    parameter real rload = 50 from (0:inf);

    // fitted against the RF path
    parameter real ke = 1.0 from (0:inf);
    parameter real kr = 1.0 from [0:inf);
    parameter real kc = 1.0 from [0:inf);
    parameter real ph0 = 0.0;

    // The VG node is a unit capacitance charged by the loop's error current, so the
    // pole and the slew limit read as currents of a few microamperes.
    parameter real cunit = 1e-12 from (0:inf);

    real target, error, rate, overdrive, ron, supply, cd, cs, omega;
    real rfeed, xfeed, pfeed, rseries, xseries, pseries, den;
    real zf_re, zf_im, zs_re, zs_im, zm_re, zm_im, zb_re, zb_im;
    real yd_re, yd_im, vd_re, vd_im, vo_re, vo_im;
    real a_re, a_im;

    analog begin
        // VG follows VDD + VREP through the tracking pole, slew-limited
        target = V(vdd) + vrep;
        error = target - V(vg);
        rate = (error > 0) ? rate_up : rate_down;
        I(vg) <+ cunit * ddt(V(vg)) - cunit * rate * tanh(error / (rate * tau));

        // M1 in series with M2, whose overdrive falls as MID rises with the current
        overdrive = V(vg) - vt2 - kmid * V(vdd);
        overdrive = 0.5 * (overdrive + sqrt(overdrive * overdrive + 1e-4));
        ron = rm1 + rm2 / overdrive;

        // drain capacitance over the drain's swing, cd1 at VDD 1 V
        supply = max(V(vdd), 0.05);
        cd = cd1 / pow(supply, mj);
        cs = kc * cd + cshunt;

        // coils: L with half its loss in series, shunted for Q exactly qcoil
        omega = 2.0 * `M_PI * freq;
        xfeed = omega * lfeed;
        rfeed = xfeed / (2.0 * qcoil);
        pfeed = qcoil * (rfeed * rfeed + xfeed * xfeed) / (xfeed - qcoil * rfeed);
        den = (rfeed + pfeed) * (rfeed + pfeed) + xfeed * xfeed;
        zf_re = pfeed * (rfeed * (rfeed + pfeed) + xfeed * xfeed) / den;
        zf_im = pfeed * pfeed * xfeed / den;

        xseries = omega * lseries;
        rseries = xseries / (2.0 * qcoil);
        pseries = qcoil * (rseries * rseries + xseries * xseries) / (xseries - qcoil * rseries);
        den = (rseries + pseries) * (rseries + pseries) + xseries * xseries;
        zs_re = pseries * (rseries * (rseries + pseries) + xseries * xseries) / den;
        zs_im = pseries * pseries * xseries / den;

        // load with Cmatch, then the series branch L0, C0
        den = 1.0 + pow(omega * rload * cmatch, 2);
        zm_re = rload / den;
        zm_im = -omega * rload * rload * cmatch / den;
        zb_re = zs_re + zm_re;
        zb_im = zs_im - 1.0 / (omega * c0) + zm_im;

        // drain admittance: Cs, Lck to the decoupled VDD, the series branch
        den = zf_re * zf_re + zf_im * zf_im;
        yd_re = zf_re / den;
        yd_im = omega * cs - zf_im / den;
        den = zb_re * zb_re + zb_im * zb_im;
        yd_re = yd_re + zb_re / den;
        yd_im = yd_im - zb_im / den;

        // switch as a source ke*VDD behind kr*Ron, taken per volt of the source
        a_re = 1.0 + kr * ron * yd_re;
        a_im = kr * ron * yd_im;
        den = a_re * a_re + a_im * a_im;
        vd_re = a_re / den;
        vd_im = -a_im / den;

        // divider from the drain to RFOUT
        den = zb_re * zb_re + zb_im * zb_im;
        a_re = (zm_re * zb_re + zm_im * zb_im) / den;
        a_im = (zm_im * zb_re - zm_re * zb_im) / den;
        vo_re = vd_re * a_re - vd_im * a_im;
        vo_im = vd_re * a_im + vd_im * a_re;

        V(amplitude) <+ ke * V(vdd) * sqrt(vo_re * vo_re + vo_im * vo_im);
        V(phase) <+ atan2(vo_im, vo_re) * 180.0 / `M_PI + ph0;
    end
endmodule
