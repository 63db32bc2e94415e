// tclsh ilot.tcl emit model build/lrx_icmfb
// Behavioural model of lrx_icmfb, fitted to runs of build/extracted/lrx_icmfb.spice
`include "disciplines.vams"
`include "constants.vams"

module lrx_icmfb(vdd, vss, ibias, inp, inn, out);
    inout vdd, vss, ibias, inp, inn, out;
    electrical vdd, vss, ibias, inp, inn, out;
    electrical tail, pole;
    // Process of the kit's models: 0 tt, 1 ss, 2 ff, 3 sf, 4 fs
    parameter integer process = 0 from [0:4];
    integer corner;
    real supply, celsius, distance, nearest;
    real gain, pole1, pole2, gm, itail, kslew, kfall, sharpness, cgs, cgbp, cgbn, ctail, cout, vlow, vhigh, idd, rbias;
    real slope, rout, i0, u1, u2, i1, i2, ilimit, drive, x, idiff, limited, x1, x2, q1, q2, xh, xl, sh, sl;

    analog begin
        // Pick the nearest corner of the process in supply and temperature
        supply = V(vdd, vss);
        celsius = $temperature - 273.15;
        nearest = 1e99;
        corner = 0;
        // tt
        distance = pow((supply - 3.3) / 0.1, 2) + pow((celsius - 27) / 10, 2);
        if (process == 0 && distance < nearest) begin
            nearest = distance;
            corner = 0;
        end
        // ss_hot
        distance = pow((supply - 2.97) / 0.1, 2) + pow((celsius - 70) / 10, 2);
        if (process == 1 && distance < nearest) begin
            nearest = distance;
            corner = 1;
        end
        // ss_cold
        distance = pow((supply - 2.97) / 0.1, 2) + pow((celsius - 0) / 10, 2);
        if (process == 1 && distance < nearest) begin
            nearest = distance;
            corner = 2;
        end
        // ff_hot
        distance = pow((supply - 3.63) / 0.1, 2) + pow((celsius - 70) / 10, 2);
        if (process == 2 && distance < nearest) begin
            nearest = distance;
            corner = 3;
        end
        // ff_cold
        distance = pow((supply - 3.63) / 0.1, 2) + pow((celsius - 0) / 10, 2);
        if (process == 2 && distance < nearest) begin
            nearest = distance;
            corner = 4;
        end
        // sf_cold
        distance = pow((supply - 2.97) / 0.1, 2) + pow((celsius - 0) / 10, 2);
        if (process == 3 && distance < nearest) begin
            nearest = distance;
            corner = 5;
        end
        // fs_hot
        distance = pow((supply - 2.97) / 0.1, 2) + pow((celsius - 70) / 10, 2);
        if (process == 4 && distance < nearest) begin
            nearest = distance;
            corner = 6;
        end

        // Gain (V/V), poles (Hz), transconductance (S), tail current (A), output current limit
        // over the tail current, capacitances (F), swing limits (V), supply current without
        // the reference (A), reference load (ohm)
        if (corner == 0) begin
            // tt
            gain = 2881.04;
            pole1 = 15429.1;
            pole2 = 1.28763e+08;
            gm = 0.000698519;
            itail = 7.24716e-05;
            kslew = 1.22899;
            kfall = 1.04079;
            sharpness = 1.90196;
            cgs = 5.17063e-13;
            cgbp = 2.9287e-13;
            cgbn = 2.87367e-13;
            ctail = 5.42597e-13;
            cout = 0;
            vlow = 0.016023;
            vhigh = 3.28471;
            idd = 0.000170353;
            rbias = 206627;
        end
        else if (corner == 1) begin
            // ss_hot
            gain = 2433.91;
            pole1 = 16154.4;
            pole2 = 1.15316e+08;
            gm = 0.000616527;
            itail = 7.20181e-05;
            kslew = 1.21981;
            kfall = 1.03486;
            sharpness = 1.95004;
            cgs = 5.01655e-13;
            cgbp = 2.89781e-13;
            cgbn = 2.84221e-13;
            ctail = 5.09232e-13;
            cout = 0;
            vlow = 0.0185004;
            vhigh = 2.95224;
            idd = 0.000170239;
            rbias = 204597;
        end
        else if (corner == 2) begin
            // ss_cold
            gain = 2817.51;
            pole1 = 17098.5;
            pole2 = 1.34416e+08;
            gm = 0.000756007;
            itail = 7.20817e-05;
            kslew = 1.25878;
            kfall = 1.03199;
            sharpness = 1.82531;
            cgs = 5.17975e-13;
            cgbp = 2.92176e-13;
            cgbn = 2.86817e-13;
            ctail = 5.40286e-13;
            cout = 0;
            vlow = 0.0158906;
            vhigh = 2.95471;
            idd = 0.000170247;
            rbias = 220387;
        end
        else if (corner == 3) begin
            // ff_hot
            gain = 2807.42;
            pole1 = 14088.7;
            pole2 = 1.19673e+08;
            gm = 0.000622472;
            itail = 7.26645e-05;
            kslew = 1.20165;
            kfall = 1.05524;
            sharpness = 1.97849;
            cgs = 5.13169e-13;
            cgbp = 2.93636e-13;
            cgbn = 2.87748e-13;
            ctail = 5.46275e-13;
            cout = 0;
            vlow = 0.0167783;
            vhigh = 3.61398;
            idd = 0.000170522;
            rbias = 189002;
        end
        else if (corner == 4) begin
            // ff_cold
            gain = 3218.37;
            pole1 = 15055.7;
            pole2 = 1.39892e+08;
            gm = 0.00076338;
            itail = 7.27639e-05;
            kslew = 1.23004;
            kfall = 1.05189;
            sharpness = 1.87591;
            cgs = 5.30131e-13;
            cgbp = 2.9586e-13;
            cgbn = 2.90505e-13;
            ctail = 5.72277e-13;
            cout = 0;
            vlow = 0.0144158;
            vhigh = 3.61628;
            idd = 0.000170547;
            rbias = 205092;
        end
        else if (corner == 5) begin
            // sf_cold
            gain = 2932.3;
            pole1 = 16777.4;
            pole2 = 1.36781e+08;
            gm = 0.000772812;
            itail = 7.29292e-05;
            kslew = 1.20538;
            kfall = 1.04736;
            sharpness = 1.9159;
            cgs = 5.3195e-13;
            cgbp = 2.9098e-13;
            cgbn = 2.85702e-13;
            ctail = 5.43201e-13;
            cout = 0;
            vlow = 0.0139062;
            vhigh = 2.95647;
            idd = 0.000170217;
            rbias = 196350;
        end
        else if (corner == 6) begin
            // fs_hot
            gain = 2214.1;
            pole1 = 17582.3;
            pole2 = 1.16164e+08;
            gm = 0.000612315;
            itail = 7.17574e-05;
            kslew = 1.24622;
            kfall = 1.03928;
            sharpness = 1.9082;
            cgs = 5.02499e-13;
            cgbp = 2.9561e-13;
            cgbn = 2.8963e-13;
            ctail = 5.37283e-13;
            cout = 0;
            vlow = 0.0191022;
            vhigh = 2.95207;
            idd = 0.000170201;
            rbias = 213311;
        end

        // Input pair: exponential branches around a tail node that sinks the tail current
        slope = itail / (2 * gm);
        i0 = itail / 2;
        u1 = V(inp, tail) / slope;
        u2 = V(inn, tail) / slope;
        i1 = i0 * limexp(u1);
        i2 = i0 * limexp(u2);
        I(tail, vss) <+ itail - i1 - i2;
        I(tail, vss) <+ ddt(ctail * V(tail, vss));

        // Gate charge of each input device, which vanishes as the device turns off
        x1 = u1 + 2;
        x2 = u2 + 2;
        if (x1 > 0) q1 = x1 + ln(1 + exp(-x1)); else q1 = ln(1 + exp(x1));
        if (x2 > 0) q2 = x2 + ln(1 + exp(-x2)); else q2 = ln(1 + exp(x2));
        I(inp, tail) <+ ddt(cgs * slope * q1);
        I(inn, tail) <+ ddt(cgs * slope * q2);
        I(inp, vss) <+ ddt(cgbp * V(inp, vss));
        I(inn, vss) <+ ddt(cgbn * V(inn, vss));

        // Output current limit of the edge
        // The extracted block slews with more current than its DC short-circuit current,
        // so both limits below are raised by kslew or kfall while the small-signal slope is kept.
        drive = gm * V(inp, inn) / itail;
        if (drive >= 0) ilimit = kslew * itail; else ilimit = kfall * itail;

        // Split the pair's current by the fitted curve of the differential input
        x = drive * itail / ilimit;
        idiff = (i1 + i2) * (ilimit / itail) * x / pow(1 + pow(abs(x), sharpness), 1 / sharpness);

        // Limit the difference current to the folding current
        limited = idiff / pow(1 + pow(abs(idiff) / (1.1 * ilimit), 16), 0.0625);

        // Second pole, on a node that carries the current as a voltage across 10 kohm
        I(pole) <+ V(pole) / 1e4 - limited;
        I(pole) <+ ddt(V(pole) / (1e4 * 2 * `M_PI * pole2));

        // Output node: current, gain, capacitance and the swing clamp
        rout = gain / gm;
        I(out, vss) <+ -V(pole) / 1e4 + (V(out) - V(inp)) / rout;
        I(out, vss) <+ ddt(cout * V(out, vss));
        xh = (V(out, vss) - vhigh) / 0.002;
        xl = (vlow - V(out, vss)) / 0.002;
        if (xh > 0) sh = xh + ln(1 + exp(-xh)); else sh = ln(1 + exp(xh));
        if (xl > 0) sl = xl + ln(1 + exp(-xl)); else sl = ln(1 + exp(xl));
        I(out, vss) <+ 0.002 * (sh - sl);

        // Supply current and the reference load
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / rbias;
    end
endmodule
