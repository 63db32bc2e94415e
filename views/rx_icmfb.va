// tclsh ilot.tcl emit model build/rx_icmfb
// Behavioural model of rx_icmfb, fitted to runs of build/extracted/rx_icmfb.spice
`include "disciplines.vams"
`include "constants.vams"

module rx_icmfb(vdd, vss, ibias, inp, inn, out);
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
        distance = pow((supply - 2.97) / 0.1, 2) + pow((celsius - 85) / 10, 2);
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
        distance = pow((supply - 3.63) / 0.1, 2) + pow((celsius - 85) / 10, 2);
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
        distance = pow((supply - 2.97) / 0.1, 2) + pow((celsius - 85) / 10, 2);
        if (process == 4 && distance < nearest) begin
            nearest = distance;
            corner = 6;
        end

        // Gain (V/V), poles (Hz), transconductance (S), tail current (A), output current limit
        // over the tail current, capacitances (F), swing limits (V), supply current without
        // the reference (A), reference load (ohm)
        if (corner == 0) begin
            // tt
            gain = 1746.83;
            pole1 = 63147.7;
            pole2 = 2.25467e+08;
            gm = 0.000829715;
            itail = 9.26836e-05;
            kslew = 1.20373;
            kfall = 1.22773;
            sharpness = 2.00968;
            cgs = 1.82026e-13;
            cgbp = 9.99471e-14;
            cgbn = 9.4593e-14;
            ctail = 5.23135e-13;
            cout = 2.23716e-14;
            vlow = 0.0144641;
            vhigh = 3.28409;
            idd = 0.000221724;
            rbias = 219080;
        end
        else if (corner == 1) begin
            // ss_hot
            gain = 1243.45;
            pole1 = 74083.9;
            pole2 = 1.9499e+08;
            gm = 0.000694248;
            itail = 9.16179e-05;
            kslew = 1.17704;
            kfall = 1.23083;
            sharpness = 2.08749;
            cgs = 1.74874e-13;
            cgbp = 9.92716e-14;
            cgbn = 9.37404e-14;
            ctail = 4.94412e-13;
            cout = 2.86974e-14;
            vlow = 0.0181177;
            vhigh = 2.94913;
            idd = 0.000221511;
            rbias = 215929;
        end
        else if (corner == 2) begin
            // ss_cold
            gain = 1610.39;
            pole1 = 73921.7;
            pole2 = 2.33614e+08;
            gm = 0.000893414;
            itail = 9.23043e-05;
            kslew = 1.22287;
            kfall = 1.19858;
            sharpness = 1.95823;
            cgs = 1.81857e-13;
            cgbp = 9.94559e-14;
            cgbn = 9.42227e-14;
            ctail = 5.07633e-13;
            cout = 2.01429e-14;
            vlow = 0.0145245;
            vhigh = 2.95418;
            idd = 0.000221569;
            rbias = 231893;
        end
        else if (corner == 3) begin
            // ff_hot
            gain = 1664.33;
            pole1 = 56659.1;
            pole2 = 2.04021e+08;
            gm = 0.000711475;
            itail = 9.25271e-05;
            kslew = 1.17766;
            kfall = 1.27522;
            sharpness = 2.08209;
            cgs = 1.79864e-13;
            cgbp = 1.00584e-13;
            cgbn = 9.48036e-14;
            ctail = 5.34005e-13;
            cout = 2.67876e-14;
            vlow = 0.0157837;
            vhigh = 3.61172;
            idd = 0.000221953;
            rbias = 200069;
        end
        else if (corner == 4) begin
            // ff_cold
            gain = 2096.63;
            pole1 = 58574.1;
            pole2 = 2.45879e+08;
            gm = 0.000923288;
            itail = 9.31926e-05;
            kslew = 1.21969;
            kfall = 1.2414;
            sharpness = 1.95144;
            cgs = 1.87876e-13;
            cgbp = 1.00795e-13;
            cgbn = 9.52773e-14;
            ctail = 5.49687e-13;
            cout = 1.85283e-14;
            vlow = 0.012665;
            vhigh = 3.61623;
            idd = 0.000222001;
            rbias = 216450;
        end
        else if (corner == 5) begin
            // sf_cold
            gain = 1635.15;
            pole1 = 74390.6;
            pole2 = 2.3705e+08;
            gm = 0.000914019;
            itail = 9.33392e-05;
            kslew = 1.19413;
            kfall = 1.2264;
            sharpness = 2.00919;
            cgs = 1.87089e-13;
            cgbp = 9.96276e-14;
            cgbn = 9.42901e-14;
            ctail = 5.21583e-13;
            cout = 1.92297e-14;
            vlow = 0.0122453;
            vhigh = 2.95635;
            idd = 0.000221562;
            rbias = 207819;
        end
        else if (corner == 6) begin
            // fs_hot
            gain = 1163.26;
            pole1 = 78457.6;
            pole2 = 1.98905e+08;
            gm = 0.000689775;
            itail = 9.1301e-05;
            kslew = 1.1973;
            kfall = 1.24399;
            sharpness = 2.05196;
            cgs = 1.75617e-13;
            cgbp = 1.01344e-13;
            cgbn = 9.57846e-14;
            ctail = 5.17141e-13;
            cout = 2.97404e-14;
            vlow = 0.0188506;
            vhigh = 2.94885;
            idd = 0.000221497;
            rbias = 224525;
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
