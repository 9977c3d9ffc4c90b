// Four-quadrant conveyor model

`include "constants.vams"
`include "disciplines.vams"

module conveyor4q_model(vdd, vss, iin, vmid, ibp, ibn, iout, rh);
    inout vdd, vss, iin, vmid, ibp, ibn, iout, rh;
    electrical vdd, vss, iin, vmid, ibp, ibn, iout, rh;
    electrical lag;

    // High range, fitted per corner
    parameter real k_high = 5000.0 from (0:inf);
    parameter real px_high = 0.0;
    parameter real pxx_high = 0.0;
    parameter real pyy_high = 0.0;
    parameter real ap_high = 0.0;
    parameter real bp_high = 0.0;
    parameter real an_high = 0.0;
    parameter real bn_high = 0.0;
    parameter real pole_high = 2.0e6 from (0:inf);
    parameter real rin_high = 500.0 from (0:inf);
    parameter real vibp_high = 0.8;
    parameter real ribp_high = 4.0e3 from (0:inf);
    parameter real vibn_high = 0.8;
    parameter real ribn_high = 4.0e3 from (0:inf);
    parameter real iin_fs_high = 100.0e-6 from (0:inf);
    parameter real ib_fs_high = 100.0e-6 from (0:inf);

    // Low range, fitted per corner
    parameter real k_low = 25000.0 from (0:inf);
    parameter real px_low = 0.0;
    parameter real pxx_low = 0.0;
    parameter real pyy_low = 0.0;
    parameter real ap_low = 0.0;
    parameter real bp_low = 0.0;
    parameter real an_low = 0.0;
    parameter real bn_low = 0.0;
    parameter real pole_low = 2.0e6 from (0:inf);
    parameter real rin_low = 2500.0 from (0:inf);
    parameter real vibp_low = 0.8;
    parameter real ribp_low = 20.0e3 from (0:inf);
    parameter real vibn_low = 0.8;
    parameter real ribn_low = 20.0e3 from (0:inf);
    parameter real iin_fs_low = 20.0e-6 from (0:inf);
    parameter real ib_fs_low = 20.0e-6 from (0:inf);

    // Range line threshold width, and the guard of sqrt(y) at y <= 0
    parameter real range_width = 0.05 from (0:inf);
    parameter real root_guard = 1.0e-3 from (0:inf);

    // Scale of the lag node, 1 V for 100 uA
    localparam real lag_scale = 100.0e-6;

    real high, conductance, iin_pin, ibp_pin, ibn_pin, tau, io_high, io_low;

    // One core, k Iin IB (1 + px x + pxx x^2 + pyy y^2) + a y + b sqrt(y) with x signed
    // IBP + IBN is held at 2 I_mid, so terms in y and x y of the one-quadrant surface fold into k and px,
    // and the fit reaches only the shared product terms and each core's own offset
    analog function real core;
        input iin_pin, ib_pin, k, px, pxx, pyy, a, b, iin_fs, ib_fs, guard;
        real iin_pin, ib_pin, k, px, pxx, pyy, a, b, iin_fs, ib_fs, guard;
        real x, y, y_pos;
        begin
            x = iin_pin / iin_fs;
            y = ib_pin / ib_fs;
            y_pos = 0.5 * (y + sqrt(y * y + guard * guard));
            core = k * iin_pin * ib_pin * (1.0 + px * x + pxx * x * x + pyy * y * y) + a * y + b * sqrt(y_pos);
        end
    endfunction

    analog begin
        // Select the range from the RH line
        high = 0.5 * (1.0 + tanh((V(rh, vss) - 0.5 * V(vdd, vss)) / range_width));

        // One input resistor to VMID, shared by both cores
        conductance = high / rin_high + (1.0 - high) / rin_low;
        I(iin, vmid) <+ conductance * V(iin, vmid);
        iin_pin = conductance * V(iin, vmid);

        // IBP and IBN pins as diodes of fixed slope
        ibp_pin = high * (V(ibp, vss) - vibp_high) / ribp_high + (1.0 - high) * (V(ibp, vss) - vibp_low) / ribp_low;
        ibn_pin = high * (V(ibn, vss) - vibn_high) / ribn_high + (1.0 - high) * (V(ibn, vss) - vibn_low) / ribn_low;
        I(ibp, vss) <+ ibp_pin;
        I(ibn, vss) <+ ibn_pin;

        // Core N in opposition to core P, each range
        io_high = core(iin_pin, ibp_pin, k_high, px_high, pxx_high, pyy_high, ap_high, bp_high,
                       iin_fs_high, ib_fs_high, root_guard)
                - core(iin_pin, ibn_pin, k_high, px_high, pxx_high, pyy_high, an_high, bn_high,
                       iin_fs_high, ib_fs_high, root_guard);
        io_low = core(iin_pin, ibp_pin, k_low, px_low, pxx_low, pyy_low, ap_low, bp_low,
                      iin_fs_low, ib_fs_low, root_guard)
               - core(iin_pin, ibn_pin, k_low, px_low, pxx_low, pyy_low, an_low, bn_low,
                      iin_fs_low, ib_fs_low, root_guard);

        // Dominant pole
        tau = high / (`M_TWO_PI * pole_high) + (1.0 - high) / (`M_TWO_PI * pole_low);
        I(lag) <+ V(lag) - (high * io_high + (1.0 - high) * io_low) / lag_scale;
        I(lag) <+ tau * ddt(V(lag));

        // Output current into the next stage
        I(iout, vss) <+ -lag_scale * V(lag);
    end
endmodule
