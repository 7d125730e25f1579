// Loop and load-transient model of the greenrail regulator, for OpenVAF.
`include "constants.vams"
`include "disciplines.vams"

module ldo_model(vin, gnd, inp, inn, vout, vfb);
    inout vin, gnd, inp, inn, vout, vfb;
    electrical vin, gnd, inp, inn, vout, vfb;
    electrical s1, cbn, cbp, gate;

    // STAGE 1
    parameter real gm1 = 27.5e-6;       // core AC, GATE current over INN at low frequency
    parameter real vos = 0.0;           // core bias point, GATE current over gm1
    parameter real itail = 4e-6;        // core sweep, GATE current with INN 0.3 V off balance
    parameter real r1 = 33e3;           // core AC, swing of D2 over half the GATE current
    parameter real c1 = 0.6e-12;        // core AC, -45 degree frequency of INN to GATE current

    // OUTPUT BRANCH
    parameter real ibranch = 16e-6;     // core sweep, fit of GATE current near either rail
    parameter real gmn = 375e-6;        // core AC, VOUT to CBN at low frequency
    parameter real gmp = 330e-6;        // core AC, VOUT to CBP at low frequency
    parameter real ccbn = 0.3e-12;      // core AC, VOUT to CBN at high frequency
    parameter real ccbp = 0.2e-12;      // core AC, VOUT to CBP at high frequency
    parameter real cc1 = 0.98e-12;      // netlist capacitors from VOUT to CBN, AC
    parameter real cc2 = 0.76e-12;      // netlist capacitors from VOUT to CBP, AC
    parameter real vknee_n = 0.13;      // core sweep, GATE current near GND with INN low
    parameter real vknee_p = 0.13;      // core sweep, GATE current near VIN with INN high
    parameter real rout = 77e6;         // core AC, GATE admittance at low frequency
    parameter real vgate0 = 2.6;        // GATE level held in the core runs
    parameter real cgate = 0.14e-12;    // core AC, GATE admittance at 100 kHz
    parameter real cff = -0.05e-12;     // core AC, GATE current over VIN at 1 MHz

    // PASS DEVICE
    parameter real ispec = 1e-3;        // pass sweeps, fit
    parameter real vt = 0.5;            // pass sweeps, fit
    parameter real nslope = 1.3;        // pass sweeps, fit
    parameter real theta = 0.1;         // pass sweeps, fit
    parameter real lambda = 0.05;       // pass sweeps, fit
    parameter real cgs_light = 0.5e-12; // pass AC at the light load, GATE to VIN and bulk
    parameter real cgs_heavy = 0.6e-12; // pass AC at the heavy load, GATE to VIN and bulk
    parameter real vsg_light = 0.65;    // pass sweep, VSG at the light load
    parameter real vsg_heavy = 1.0;     // pass sweep, VSG at the heavy load
    parameter real cgd = 0.2e-12;       // pass AC, GATE to VOUT
    parameter real cdb = 0.15e-12;      // pass AC, VOUT to VIN less cgd

    // DIVIDER AND OUTPUT
    parameter real rtop = 5e3;          // divider sweep, VOUT to VFB at the set point
    parameter real rbottom = 25e3;      // divider sweep, VFB to GND at the set point
    parameter real cout = 100e-12;      // VOUT load AC, ldo_cout with the test and control blocks

    real ut, id, isig, ipc, inc, fp, fn, vsg, vsd, forward, reverse, drive, ids;
    real cmid, cstep, vmid, vwidth, qgs;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin
        ut = $vt;

        // STAGE 1
        // A transconductance limited by the tail current, into the load diodes
        id = itail * tanh(gm1 * (V(inn, inp) - vos) / itail);
        I(s1, gnd) <+ V(s1, gnd) / r1 - id;
        I(s1, gnd) <+ ddt(c1 * V(s1, gnd));
        isig = V(s1, gnd) / r1;

        // OUTPUT BRANCH
        // CBN and CBP sit at zero in the bias point. Each buffer's current
        // stays positive, so a capacitor can cut off its buffer.
        ipc = 0.5 * (ibranch + gmp * V(cbp, gnd) + sqrt(pow(ibranch + gmp * V(cbp, gnd), 2) + pow(0.01 * ibranch, 2)));
        inc = 0.5 * (ibranch - gmn * V(cbn, gnd) + sqrt(pow(ibranch - gmn * V(cbn, gnd), 2) + pow(0.01 * ibranch, 2)));
        I(cbp, gnd) <+ ipc - (ibranch + 0.5 * isig);
        I(cbp, gnd) <+ ddt(ccbp * V(cbp, gnd));
        I(cbn, gnd) <+ (ibranch - 0.5 * isig) - inc;
        I(cbn, gnd) <+ ddt(ccbn * V(cbn, gnd));
        I(vout, cbp) <+ ddt(cc2 * V(vout, cbp));
        I(vout, cbn) <+ ddt(cc1 * V(vout, cbn));

        // VIN's ripple into GATE past the filtered cascode gate. Two paths
        // nearly cancel at 1 MHz, so cff holds only that frequency and may be negative.
        I(vin, gate) <+ cff * ddt(V(vin, gnd));

        // GATE RANGE
        // Each buffer and its sources leave saturation within a knee of its rail
        fp = tanh(V(vin, gate) / vknee_p);
        fn = tanh(V(gate, gnd) / vknee_n);
        I(gate, gnd) <+ inc * fn - ipc * fp;
        I(gate, gnd) <+ (V(gate, gnd) - vgate0) / rout;
        I(gate, gnd) <+ ddt(cgate * V(gate, gnd));

        // PASS DEVICE
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        forward = softplus((vsg - vt) / (2.0 * nslope * ut));
        reverse = softplus((vsg - vt - nslope * vsd) / (2.0 * nslope * ut));
        drive = 2.0 * nslope * ut * forward;
        ids = ispec * (forward * forward - reverse * reverse) * (1.0 + lambda * vsd) / (1.0 + theta * drive);
        I(vin, vout) <+ ids;

        // The gate capacitance moves from its light-load to its heavy-load
        // value along a tanh, kept as a charge so that it conserves charge.
        cmid = 0.5 * (cgs_light + cgs_heavy);
        cstep = 0.5 * (cgs_heavy - cgs_light) / tanh(1.0);
        vmid = 0.5 * (vsg_light + vsg_heavy);
        vwidth = 0.5 * (vsg_heavy - vsg_light);
        qgs = cmid * vsg + cstep * vwidth * ln(cosh((vsg - vmid) / vwidth));
        I(vin, gate) <+ ddt(qgs);
        I(gate, vout) <+ ddt(cgd * V(gate, vout));
        I(vin, vout) <+ ddt(cdb * V(vin, vout));

        // DIVIDER AND OUTPUT
        I(vout, vfb) <+ V(vout, vfb) / rtop;
        I(vfb, gnd) <+ V(vfb, gnd) / rbottom;
        I(vout, gnd) <+ ddt(cout * V(vout, gnd));
    end
endmodule
