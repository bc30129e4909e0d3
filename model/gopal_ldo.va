`include "constants.vams"
`include "disciplines.vams"

module gopal_ldo(vin, vss, en, vref, vout, sense);
    inout vin, vss, en, vref, vout, sense;
    electrical vin, vss, en, vref, vout, sense;
    electrical fb, gate, mid, mirror, cascode, ff;

    // output capacitor, gopal_cout
    parameter real cload = 200e-12 from [0:inf);

    // divider
    parameter real rdiv = 30e3 from (0:inf);
    parameter real beta = 0.6667 from (0:1);
    parameter real cfb = 0.5e-12 from [0:inf);

    // error amplifier
    parameter real vos = 0.0;
    parameter real vos_sigma = 0.0 from [0:inf);
    parameter real vos_draw = 0.0;
    parameter real ioff = 0.0;
    parameter real kin0 = 15.0 from (0:inf);
    parameter real ikin = 10e-6 from (0:inf);
    parameter real psat = 3.0 from [2:inf);
    parameter real ifix = 8e-6 from [0:inf);
    parameter real ratio = 1.5 from [0:inf);
    parameter real nrep = 250.0 from (0:inf);
    parameter real ilim = 18e-6 from (0:inf);
    parameter real plim = 2.0 from [1:inf);
    parameter real go = 1e-8 from (0:inf);
    parameter real asup = 1.0;
    parameter real vgo = 0.0;
    parameter real tmirror = 10e-9 from (0:inf);
    parameter real tcascode = 1e-9 from (0:inf);
    parameter real tail_full = 20e-6 from (0:inf);
    parameter real pmirror = 0.0 from [0:2];
    parameter real pcascode = 0.0 from [0:2];
    parameter real cthrough = 0.0;
    parameter real co = 0.1e-12 from [0:inf);

    // supply feed-forward
    parameter real cff = 7e-12 from [0:inf);
    parameter real gff = 15e-6 from (0:inf);
    parameter real csup = 0.5e-12;

    // pass device
    parameter real ispec = 5e-3 from (0:inf);
    parameter real vth = 0.95;
    parameter real slope = 3.0 from (0:inf);
    parameter real alpha = 1.2 from [1:inf);
    parameter real lambda = 0.6 from [0:inf);
    parameter real dibl = 0.02 from [0:inf);
    parameter real ndrain = 1.5 from (0:inf);
    parameter real cgs = 1e-12 from [0:inf);
    parameter real cgs_light = 1e-12 from [0:inf);
    parameter real vsg_full = 0.7 from (0:inf);
    parameter real vsg_light = 0.5 from (0:vsg_full);
    parameter real cgd = 0.1e-12 from [0:inf);
    parameter real cdg = 0.4e-12 from [0:inf);
    parameter real cout = 0.1e-12 from [0:inf);
    parameter real ileak = 1e-12 from [0:inf);
    parameter real vleak = 1.0 from (0:inf);
    parameter real gcb = 3e-6 from [0:inf);
    parameter real vcb = 0.6;

    // compensation
    parameter real rz = 6.6e3 from (0:inf);
    parameter real cc = 7e-12 from (0:inf);

    // supply current and enable
    parameter real iq = 14e-6 from [0:inf);
    parameter real ven = 0.6;
    parameter real ghold = 1e-3 from (0:inf);
    parameter real goff = 1e-3 from (0:inf);

    // gate range, vtop below vin at the top and the cascode's floor at the bottom
    parameter real vfloor = 0.15;
    parameter real vtop = 0.15;
    parameter real gclamp = 1e-4 from (0:inf);
    localparam real vknee = 0.025;

    // scale of the two lag nodes, amperes to volts
    localparam real rscale = 1e5;

    real on, vsg, vsd, ut, threshold, forward, reverse, ipass;
    real share, itail, load, kin, vd, u, half, ione, itwo;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1.0 + exp(-x));
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // charge of a capacitance that steps as a tanh from clow at vlow to chigh at vhigh
    analog function real gate_charge;
        input v, clow, chigh, vlow, vhigh;
        real v, clow, chigh, vlow, vhigh;
        real width, step, x;
        begin
            width = 0.5 * (vhigh - vlow);
            step = (chigh - clow) / tanh(1.0);
            x = (v - 0.5 * (vlow + vhigh)) / width;
            gate_charge = (clow - 0.5 * step * (1.0 - tanh(1.0))) * v
                          + 0.5 * step * (v + width * (abs(x) + ln(1.0 + exp(-2.0 * abs(x))) - ln(2.0)));
        end
    endfunction

    analog begin
        // enable
        on = 0.5 * (1.0 + tanh((V(en, vss) - ven) / 0.02));

        // pass device, forward less reverse channel charge in an alpha-power law
        ut = $vt;
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        threshold = vth - dibl * vsd;
        forward = softplus((vsg - threshold) / (slope * ut));
        reverse = softplus((vsg - threshold - ndrain * vsd) / (slope * ut));
        ipass = ispec * (pow(forward, alpha) - pow(reverse, alpha)) * (1.0 + lambda * abs(vsd));
        I(vin, vout) <+ ipass;

        // replica cascode bias, drawn from vout
        I(vout, vss) <+ gcb * vknee * softplus((V(vout, vss) - vcb) / vknee);

        // pass device capacitances, the gate's own from light to full load and the rest at full load
        // in saturation the drain's charge follows the gate (cdg) far more than the gate's
        // follows the drain (cgd), so the difference is a transcapacitance into vout
        I(vin, gate) <+ ddt(gate_charge(V(vin, gate), cgs_light, cgs, vsg_light, vsg_full));
        I(gate, vout) <+ cgd * ddt(V(gate, vout));
        I(vin, vout) <+ (cdg - cgd) * ddt(V(gate, vin));
        I(vin, vout) <+ cout * ddt(V(vin, vout));

        // output capacitor
        I(vout, vss) <+ cload * ddt(V(vout, vss));

        // leakage of the gate hold, off, from vin into the gate
        I(vin, gate) <+ ileak * (exp(V(vin, gate) / vleak) - 1.0);

        // adaptive tail, replica share with a soft limit
        share = ratio * max(ipass, 0.0) / nrep;
        share = share / pow(1.0 + pow(share / ilim, plim), 1.0 / plim);
        itail = on * (ifix + share);

        // pair with the divider at inp, gm over tail falling towards strong inversion
        kin = kin0 / sqrt(1.0 + itail / ikin);
        // offset with its random part, vos_draw standard deviations of the mismatch spread
        vd = V(fb, vss) - V(vref, vss) + vos + vos_draw * vos_sigma;
        u = kin * vd;
        half = u / pow(1.0 + pow(u * u, psat / 2.0), 1.0 / psat);
        ione = 0.5 * itail * (1.0 + half);
        itwo = 0.5 * itail * (1.0 - half);

        // mirror and cascode paths, each a single pole that slows as the tail falls below its full-load
        // current; the conductance is scaled, not the capacitance, so the charge stays linear
        load = max(itail, 0.05 * tail_full) / tail_full;
        I(mirror, vss) <+ (V(mirror, vss) / rscale - ione) * pow(load, pmirror);
        I(mirror, vss) <+ tmirror / rscale * ddt(V(mirror, vss));
        I(cascode, vss) <+ (V(cascode, vss) / rscale - itwo) * pow(load, pcascode);
        I(cascode, vss) <+ tcascode / rscale * ddt(V(cascode, vss));
        I(vin, gate) <+ V(mirror, vss) / rscale;
        I(gate, vss) <+ V(cascode, vss) / rscale;

        // fixed imbalance of the bias currents returned to the pair's drains, an offset of ioff/gm
        I(vss, gate) <+ on * ioff;

        // the pair's input capacitances couple fb straight into the gate
        I(vss, gate) <+ cthrough * ddt(V(fb, vss));

        // output conductance, resting at asup vin + vgo
        // written on the gate's branch to vss: as a vin-to-gate contribution OpenVAF lost
        // go from the gate's small-signal conductance, which gave 150 dB of loop gain at DC
        I(gate, vss) <+ go * (V(gate, vss) - asup * V(vin, vss) - vgo);
        I(gate, vss) <+ co * ddt(V(gate, vss));

        // gate range
        I(gate, vin) <+ gclamp * vknee * softplus((V(gate, vin) + vtop) / vknee);
        I(vss, gate) <+ gclamp * vknee * softplus((vfloor - V(gate, vss)) / vknee);

        // supply feed-forward through the common-gate device
        I(vin, ff) <+ cff * ddt(V(vin, ff));
        I(ff, gate) <+ gff * V(ff, vss);

        // rest of the supply's injection into the gate, measured with the gate held, so a
        // transcapacitance and not a capacitor that the gate would also see
        I(vin, gate) <+ csup * ddt(V(vin, vss));

        // miller capacitor and nulling resistor
        I(gate, mid) <+ V(gate, mid) / rz;
        I(mid, vout) <+ cc * ddt(V(mid, vout));

        // divider, its tap loaded by the pair's input
        I(sense, fb) <+ V(sense, fb) / (rdiv * (1.0 - beta));
        I(fb, vss) <+ V(fb, vss) / (rdiv * beta);
        I(fb, vss) <+ cfb * ddt(V(fb, vss));

        // bias, gate hold and output pull-down
        I(vin, vss) <+ on * iq;
        I(vin, gate) <+ (1.0 - on) * ghold * V(vin, gate);
        I(vout, vss) <+ (1.0 - on) * goff * V(vout, vss);
    end
endmodule
