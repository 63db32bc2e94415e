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
            gm = 0.000829786;
            itail = 9.26888e-05;
            kslew = 1.20366;
            kfall = 1.22763;
            sharpness = 2.00936;
            cgs = 1.82026e-13;
            cgbp = 9.99471e-14;
            cgbn = 9.4593e-14;
            ctail = 5.23135e-13;
            cout = 2.24746e-14;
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
            gm = 0.000694353;
            itail = 9.16223e-05;
            kslew = 1.1772;
            kfall = 1.23059;
            sharpness = 2.08631;
            cgs = 1.74712e-13;
            cgbp = 9.9348e-14;
            cgbn = 9.39603e-14;
            ctail = 4.94117e-13;
            cout = 2.8731e-14;
            vlow = 0.0181177;
            vhigh = 2.94913;
            idd = 0.000221511;
            rbias = 215930;
        end
        else if (corner == 2) begin
            // ss_cold
            gain = 1610.39;
            pole1 = 73921.7;
            pole2 = 2.33614e+08;
            gm = 0.000893694;
            itail = 9.23073e-05;
            kslew = 1.22283;
            kfall = 1.19852;
            sharpness = 1.95715;
            cgs = 1.81868e-13;
            cgbp = 9.94606e-14;
            cgbn = 9.42178e-14;
            ctail = 5.07635e-13;
            cout = 2.05173e-14;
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
            gm = 0.000711591;
            itail = 9.25352e-05;
            kslew = 1.17771;
            kfall = 1.27479;
            sharpness = 2.08102;
            cgs = 1.79532e-13;
            cgbp = 1.00734e-13;
            cgbn = 9.495e-14;
            ctail = 5.3371e-13;
            cout = 2.69841e-14;
            vlow = 0.0157837;
            vhigh = 3.61172;
            idd = 0.000221953;
            rbias = 200070;
        end
        else if (corner == 4) begin
            // ff_cold
            gain = 2096.63;
            pole1 = 58574.1;
            pole2 = 2.45879e+08;
            gm = 0.000923403;
            itail = 9.31929e-05;
            kslew = 1.21968;
            kfall = 1.24139;
            sharpness = 1.95107;
            cgs = 1.87887e-13;
            cgbp = 1.00799e-13;
            cgbn = 9.52727e-14;
            ctail = 5.49688e-13;
            cout = 1.86779e-14;
            vlow = 0.012665;
            vhigh = 3.61623;
            idd = 0.000222001;
            rbias = 216451;
        end
        else if (corner == 5) begin
            // sf_cold
            gain = 1635.15;
            pole1 = 74390.6;
            pole2 = 2.3705e+08;
            gm = 0.000913411;
            itail = 9.33394e-05;
            kslew = 1.19401;
            kfall = 1.22649;
            sharpness = 2.01187;
            cgs = 1.87357e-13;
            cgbp = 9.95972e-14;
            cgbn = 9.41721e-14;
            ctail = 5.21747e-13;
            cout = 1.84342e-14;
            vlow = 0.0122453;
            vhigh = 2.95635;
            idd = 0.000221562;
            rbias = 207824;
        end
        else if (corner == 6) begin
            // fs_hot
            gain = 1163.26;
            pole1 = 78457.6;
            pole2 = 1.98905e+08;
            gm = 0.000690227;
            itail = 9.13053e-05;
            kslew = 1.19745;
            kfall = 1.24374;
            sharpness = 2.0496;
            cgs = 1.75505e-13;
            cgbp = 1.01443e-13;
            cgbn = 9.59823e-14;
            ctail = 5.16862e-13;
            cout = 3.03806e-14;
            vlow = 0.0188506;
            vhigh = 2.94885;
            idd = 0.000221497;
            rbias = 224529;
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
