// Budlin mixer macro, behavioural model of the converting path
//
// The RF at each pin reaches the main and auxiliary gates through its own
// complex divider, and each path's polynomial transconductance gives the
// current delivered into its quad's sources (SP/SN for the main pair, SPA/SNA
// for the aux pair). The remainder B of the back end is a cubic term with its
// own phase, added to the main current. Each difference current passes its
// own pole and is commutated by tanh of the LO, the aux current with the aux
// quad's own amplitude, and the two meet at the loads and followers. The aux
// pair's odd terms carry the step that a two-tone run measured against the
// static sweep, as a magnitude and a phase.
// Every parameter holds at one corner and at the trim code that the bench
// fitted, so TRIM2..TRIM0 carry no current and change nothing.

`include "constants.vams"
`include "disciplines.vams"

module budlin(VDD, VSS, RFP, RFN, LOP, LON, IFP, IFN, IREF, PD, DSEN, TRIM2, TRIM1, TRIM0);
    inout VDD, VSS, RFP, RFN, LOP, LON, IFP, IFN, IREF, PD, DSEN, TRIM2, TRIM1, TRIM0;
    electrical VDD, VSS, RFP, RFN, LOP, LON, IFP, IFN, IREF, PD, DSEN, TRIM2, TRIM1, TRIM0;
    electrical sp, spa, load;

    // terminations and supply
    parameter real rterm = 50 from (0:inf);
    parameter real isupply = 0 from [0:inf);
    parameter real iref = 50e-6 from [0:inf);

    // dividers at the RF carrier, phase in degrees
    parameter real freq = 1.01e9 from (0:inf);
    parameter real dmain = 1 from [0:inf);
    parameter real phmain = 0;
    parameter real daux = 1 from [0:inf);
    parameter real phaux = 0;

    // transconductance of each side, per gate volt
    parameter real gm1 = 0, gm2 = 0, gm3 = 0, gm4 = 0, gm5 = 0;
    parameter real ga1 = 0, ga2 = 0, ga3 = 0, ga4 = 0, ga5 = 0;

    // the aux pair's odd terms in a two-tone run against its static sweep,
    // magnitude and phase in degrees. The measured step already holds the aux
    // gate's lag, so its phase is taken against the main path, not the aux one.
    parameter real kaux = 1 from [0:inf);
    parameter real chi = 0;

    // remainder B, per pin volt cubed, phase in degrees
    parameter real b3 = 0;
    parameter real psi = 0;

    // commutation and the quads' source poles. Both quads switch on the same
    // LO lines with one knee. The aux quad's source current swings at twice
    // the LO with SPA, so it converts more than a plain switch would (aaux).
    parameter real alo = 1 from [0:inf);
    parameter real vknee = 0.1 from (0:inf);
    parameter real tau = 0 from [0:inf);
    parameter real aaux = 1 from [0:inf);
    parameter real tauaux = 0 from [0:inf);

    // loads and followers
    parameter real rload = 760 from (0:inf);
    parameter real cload = 1e-12 from [0:inf);
    parameter real afollow = 1;
    parameter real rfollow = 100 from (0:inf);

    real omega, vp, vn, dvp, dvn;
    real mp, mn, ap, an, qp, qn, rp, rn;
    real isp, isn, ispa, isna, commute, on, enable, down, drive;

    analog begin
        omega = 2 * `M_PI * freq;

        // static controls, thresholds at half of VDD
        down = 0.5 * (1 + tanh((V(PD, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
        enable = 0.5 * (1 + tanh((V(DSEN, VSS) - 0.5 * V(VDD, VSS)) / 0.05));
        on = 1 - down;

        // terminations
        I(RFP, VSS) <+ V(RFP, VSS) / rterm;
        I(RFN, VSS) <+ V(RFN, VSS) / rterm;
        I(LOP, VSS) <+ V(LOP, VSS) / rterm;
        I(LON, VSS) <+ V(LON, VSS) / rterm;
        I(VDD, VSS) <+ on * isupply;
        I(IREF, VSS) <+ on * iref * tanh(V(IREF, VSS) / 0.1);

        // gate drive of each path, with its divider's magnitude and phase
        vp = V(RFP, VSS);
        vn = V(RFN, VSS);
        dvp = ddt(vp) / omega;
        dvn = ddt(vn) / omega;
        mp = dmain * (cos(phmain * `M_PI / 180) * vp + sin(phmain * `M_PI / 180) * dvp);
        mn = dmain * (cos(phmain * `M_PI / 180) * vn + sin(phmain * `M_PI / 180) * dvn);
        ap = daux * (cos(phaux * `M_PI / 180) * vp + sin(phaux * `M_PI / 180) * dvp);
        an = daux * (cos(phaux * `M_PI / 180) * vn + sin(phaux * `M_PI / 180) * dvn);
        qp = daux * (cos((phmain + chi) * `M_PI / 180) * vp + sin((phmain + chi) * `M_PI / 180) * dvp);
        qn = daux * (cos((phmain + chi) * `M_PI / 180) * vn + sin((phmain + chi) * `M_PI / 180) * dvn);
        rp = cos(psi * `M_PI / 180) * vp + sin(psi * `M_PI / 180) * dvp;
        rn = cos(psi * `M_PI / 180) * vn + sin(psi * `M_PI / 180) * dvn;

        // main quad sources, with the remainder
        isp = mp * (gm1 + mp * (gm2 + mp * (gm3 + mp * (gm4 + mp * gm5)))) + b3 * rp * rp * rp;
        isn = mn * (gm1 + mn * (gm2 + mn * (gm3 + mn * (gm4 + mn * gm5)))) + b3 * rn * rn * rn;

        // aux quad sources
        ispa = enable * (ap * (ga1 + ap * (ga2 + ap * ap * ga4)) + kaux * qp * qp * qp * (ga3 + qp * qp * ga5));
        isna = enable * (an * (ga1 + an * (ga2 + an * an * ga4)) + kaux * qn * qn * qn * (ga3 + qn * qn * ga5));

        // SP/SN and SPA/SNA poles, each difference current on a one ohm node
        I(sp) <+ V(sp) - (isp - isn);
        I(sp) <+ ddt(tau * V(sp));
        I(spa) <+ V(spa) - (ispa - isna);
        I(spa) <+ ddt(tauaux * V(spa));

        // both quads commutate into the loads, V(load) = V(OP) - V(ON)
        commute = tanh(alo * V(LOP, LON) / vknee);
        I(load) <+ V(load) / rload + ddt(cload * V(load));
        I(load) <+ commute * (V(sp) + aaux * V(spa));

        // followers, each side a Thevenin source on its pin
        drive = on * afollow * V(load) / 2;
        I(IFP, VSS) <+ (V(IFP, VSS) - drive) / rfollow;
        I(IFN, VSS) <+ (V(IFN, VSS) + drive) / rfollow;
    end
endmodule
