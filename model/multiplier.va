// Current-conveyor multiplier model

`include "constants.vams"
`include "disciplines.vams"

module conveyor_model(vdd, vss, iin, vmid, ib, iout, rh);
    inout vdd, vss, iin, vmid, ib, iout, rh;
    electrical vdd, vss, iin, vmid, ib, iout, rh;
    electrical lag;

    // High range, fitted per corner
    parameter real k_high = 5000.0 from (0:inf);
    parameter real p1_high = 0.0;
    parameter real p2_high = 0.0;
    parameter real p3_high = 0.0;
    parameter real dib_high = 0.0;
    parameter real a_high = 0.0;
    parameter real b_high = 0.0;
    parameter real pole_high = 2.0e6 from (0:inf);
    parameter real rin_high = 500.0 from (0:inf);
    parameter real vib_high = 0.8;
    parameter real rib_high = 4.0e3 from (0:inf);
    parameter real iin_fs_high = 100.0e-6 from (0:inf);
    parameter real ib_fs_high = 100.0e-6 from (0:inf);

    // Low range, fitted per corner
    parameter real k_low = 25000.0 from (0:inf);
    parameter real p1_low = 0.0;
    parameter real p2_low = 0.0;
    parameter real p3_low = 0.0;
    parameter real dib_low = 0.0;
    parameter real a_low = 0.0;
    parameter real b_low = 0.0;
    parameter real pole_low = 2.0e6 from (0:inf);
    parameter real rin_low = 2500.0 from (0:inf);
    parameter real vib_low = 0.8;
    parameter real rib_low = 20.0e3 from (0:inf);
    parameter real iin_fs_low = 20.0e-6 from (0:inf);
    parameter real ib_fs_low = 20.0e-6 from (0:inf);

    // Range line threshold width, and the guard of sqrt(y) at y <= 0
    parameter real range_width = 0.05 from (0:inf);
    parameter real root_guard = 1.0e-3 from (0:inf);

    // Scale of the lag node, 1 V for 100 uA
    localparam real lag_scale = 100.0e-6;

    real high, conductance, iin_pin, ib_pin, tau, io_high, io_low;

    // Product k Iin (IB (1 + P(x, y)) + dIB) and the offset a y + b sqrt(y)
    analog function real product;
        input iin_pin, ib_pin, k, p1, p2, p3, dib, a, b, iin_fs, ib_fs, guard;
        real iin_pin, ib_pin, k, p1, p2, p3, dib, a, b, iin_fs, ib_fs, guard;
        real x, y, y_pos;
        begin
            x = iin_pin / iin_fs;
            y = ib_pin / ib_fs;
            y_pos = 0.5 * (y + sqrt(y * y + guard * guard));
            product = k * iin_pin * (ib_pin * (1.0 + p1 * x + p2 * y + p3 * x * y) + dib) + a * y + b * sqrt(y_pos);
        end
    endfunction

    analog begin
        // Select the range from the RH line
        high = 0.5 * (1.0 + tanh((V(rh, vss) - 0.5 * V(vdd, vss)) / range_width));

        // Input resistor to VMID
        conductance = high / rin_high + (1.0 - high) / rin_low;
        I(iin, vmid) <+ conductance * V(iin, vmid);
        iin_pin = conductance * V(iin, vmid);

        // IB pin as a diode of fixed slope
        ib_pin = high * (V(ib, vss) - vib_high) / rib_high + (1.0 - high) * (V(ib, vss) - vib_low) / rib_low;
        I(ib, vss) <+ ib_pin;

        // Static output of each range
        io_high = product(iin_pin, ib_pin, k_high, p1_high, p2_high, p3_high, dib_high, a_high, b_high, iin_fs_high, ib_fs_high, root_guard);
        io_low = product(iin_pin, ib_pin, k_low, p1_low, p2_low, p3_low, dib_low, a_low, b_low, iin_fs_low, ib_fs_low, root_guard);

        // Dominant pole
        tau = high / (`M_TWO_PI * pole_high) + (1.0 - high) / (`M_TWO_PI * pole_low);
        I(lag) <+ V(lag) - (high * io_high + (1.0 - high) * io_low) / lag_scale;
        I(lag) <+ tau * ddt(V(lag));

        // Output current into the next stage
        I(iout, vss) <+ -lag_scale * V(lag);
    end
endmodule
