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
            gain = 2029.23;
            pole1 = 21707;
            pole2 = 1.27491e+08;
            gm = 0.000678726;
            itail = 7.29397e-05;
            kslew = 1.21225;
            kfall = 1.03338;
            sharpness = 1.95962;
            cgs = 4.6079e-13;
            cgbp = 2.63076e-13;
            cgbn = 2.56861e-13;
            ctail = 5.61852e-13;
            cout = 0;
            vlow = 0.014879;
            vhigh = 3.28567;
            idd = 0.000170362;
            rbias = 206626;
        end
        else if (corner == 1) begin
            // ss_hot
            gain = 1590.28;
            pole1 = 24167.7;
            pole2 = 1.14251e+08;
            gm = 0.000591137;
            itail = 7.23583e-05;
            kslew = 1.207;
            kfall = 1.0279;
            sharpness = 2.00104;
            cgs = 4.40815e-13;
            cgbp = 2.60698e-13;
            cgbn = 2.54393e-13;
            ctail = 5.23513e-13;
            cout = 0;
            vlow = 0.0174648;
            vhigh = 2.95287;
            idd = 0.000170247;
            rbias = 204594;
        end
        else if (corner == 2) begin
            // ss_cold
            gain = 1953.48;
            pole1 = 24323.1;
            pole2 = 1.32767e+08;
            gm = 0.000731261;
            itail = 7.25061e-05;
            kslew = 1.23814;
            kfall = 1.02264;
            sharpness = 1.89293;
            cgs = 4.61929e-13;
            cgbp = 2.61952e-13;
            cgbn = 2.56063e-13;
            ctail = 5.51639e-13;
            cout = 0;
            vlow = 0.0149209;
            vhigh = 2.95557;
            idd = 0.000170255;
            rbias = 220387;
        end
        else if (corner == 3) begin
            // ff_hot
            gain = 1972.26;
            pole1 = 19921.3;
            pole2 = 1.18883e+08;
            gm = 0.000606034;
            itail = 7.31455e-05;
            kslew = 1.19814;
            kfall = 1.04948;
            sharpness = 2.00959;
            cgs = 4.54875e-13;
            cgbp = 2.64621e-13;
            cgbn = 2.58133e-13;
            ctail = 5.68009e-13;
            cout = 0;
            vlow = 0.0154532;
            vhigh = 3.61494;
            idd = 0.000170531;
            rbias = 188999;
        end
        else if (corner == 4) begin
            // ff_cold
            gain = 2385.69;
            pole1 = 20413.3;
            pole2 = 1.38519e+08;
            gm = 0.000752007;
            itail = 7.33065e-05;
            kslew = 1.21476;
            kfall = 1.04535;
            sharpness = 1.92647;
            cgs = 4.79114e-13;
            cgbp = 2.65581e-13;
            cgbn = 2.59315e-13;
            ctail = 5.98001e-13;
            cout = 0;
            vlow = 0.0132269;
            vhigh = 3.61735;
            idd = 0.000170556;
            rbias = 205088;
        end
        else if (corner == 5) begin
            // sf_cold
            gain = 1940.93;
            pole1 = 25046.2;
            pole2 = 1.35416e+08;
            gm = 0.000749473;
            itail = 7.34346e-05;
            kslew = 1.19524;
            kfall = 1.04198;
            sharpness = 1.96725;
            cgs = 4.78363e-13;
            cgbp = 2.61708e-13;
            cgbn = 2.55792e-13;
            ctail = 5.63676e-13;
            cout = 0;
            vlow = 0.0127806;
            vhigh = 2.95749;
            idd = 0.000170226;
            rbias = 196350;
        end
        else if (corner == 6) begin
            // fs_hot
            gain = 1474.86;
            pole1 = 25791;
            pole2 = 1.14929e+08;
            gm = 0.000586869;
            itail = 7.20884e-05;
            kslew = 1.22843;
            kfall = 1.03141;
            sharpness = 1.96692;
            cgs = 4.42131e-13;
            cgbp = 2.66773e-13;
            cgbn = 2.60336e-13;
            ctail = 5.51765e-13;
            cout = 4.7596e-16;
            vlow = 0.0180934;
            vhigh = 2.95265;
            idd = 0.000170209;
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
