// Differential LC tank DCO for the behavioural loop runs
`include "disciplines.vams"
`include "constants.vams"

// A code bit counts as one above half the supply, with a smooth edge
`define BIT(node) (0.5 * (1.0 + tanh((V(node, vss) - mid) / v_logic)))

module dco_va(tank_p, tank_n, vdd, vss,
              pvt4, pvt3, pvt2, pvt1, pvt0,
              acq4, acq3, acq2, acq1, acq0,
              trk15, trk14, trk13, trk12, trk11, trk10, trk9, trk8,
              trk7, trk6, trk5, trk4, trk3, trk2, trk1, trk0);
    inout tank_p, tank_n, vdd, vss;
    input pvt4, pvt3, pvt2, pvt1, pvt0;
    input acq4, acq3, acq2, acq1, acq0;
    input trk15, trk14, trk13, trk12, trk11, trk10, trk9, trk8, trk7, trk6, trk5, trk4, trk3, trk2, trk1, trk0;
    electrical tank_p, tank_n, vdd, vss;
    electrical pvt4, pvt3, pvt2, pvt1, pvt0;
    electrical acq4, acq3, acq2, acq1, acq0;
    electrical trk15, trk14, trk13, trk12, trk11, trk10, trk9, trk8, trk7, trk6, trk5, trk4, trk3, trk2, trk1, trk0;
    electrical flux, steep;

    // tank
    parameter real l = 1.0e-9 from (0:inf);
    parameter real c_fixed = 4.917e-12 from (0:inf);
    parameter real c_end = 60e-15 from [0:inf);
    parameter real q = 8 from (0:inf);
    parameter real f_q = 2.0e9 from (0:inf);

    // banks, differential capacitance of one unit
    parameter real c_pvt = 75e-15 from [0:inf);
    parameter real c_acq = 7.3e-15 from [0:inf);
    parameter real c_trk = 0.79e-15 from [0:inf);

    // active core
    parameter real amplitude = 0.8 from (0:inf);
    parameter real margin = 3 from (1:inf);
    parameter real r_cm = 1e3 from (0:inf);

    parameter real v_logic = 0.02 from (0:inf);

    // Steep copy of the tank voltage, see below
    parameter real v_steep = 0.01 from (0:inf);
    parameter real t_steep = 1e-12 from (0:inf);

    // The coil current is carried as V(flux) = i * r_flux, which keeps the
    // internal node near a volt instead of tens of milliamps.
    parameter real r_flux = 10 from (0:inf);

    real mid, vd, vcm, r_series, r_loss, i_max, v_knee;
    real ratio, low, high, fundamental;
    integer step, k;
    real n_pvt, n_acq, n_trk, c_tank;

    analog begin
        mid = 0.5 * V(vdd, vss);
        vd = V(tank_p, tank_n);
        vcm = 0.5 * (V(tank_p, vss) + V(tank_n, vss));

        // The tank loss sits in series with the coil, as in the real coil, so
        // the flux node has a DC path. r_loss is its parallel equivalent at f_q.
        r_series = 2.0 * `M_PI * f_q * l / q;
        r_loss = r_series * (1.0 + q * q);

        // Solve the describing function of the tanh for amplitude / v_knee, so
        // the set amplitude holds whatever the start-up margin is.
        low = 0.0;
        high = 4.0 * margin;
        for (step = 0; step < 40; step = step + 1) begin
            ratio = 0.5 * (low + high);
            fundamental = 0.0;
            for (k = 0; k < 64; k = k + 1)
                fundamental = fundamental
                    + tanh(ratio * sin(`M_PI * (k + 0.5) / 64)) * sin(`M_PI * (k + 0.5) / 64);
            fundamental = 2.0 * margin * fundamental / 64;
            if (fundamental > ratio)
                low = ratio;
            else
                high = ratio;
        end
        v_knee = amplitude / ratio;
        i_max = margin * v_knee / r_loss;

        // codes
        n_pvt = 16*`BIT(pvt4) + 8*`BIT(pvt3) + 4*`BIT(pvt2) + 2*`BIT(pvt1)
            + `BIT(pvt0);
        n_acq = 16*`BIT(acq4) + 8*`BIT(acq3) + 4*`BIT(acq2) + 2*`BIT(acq1)
            + `BIT(acq0);
        n_trk = `BIT(trk15) + `BIT(trk14) + `BIT(trk13) + `BIT(trk12)
            + `BIT(trk11) + `BIT(trk10) + `BIT(trk9) + `BIT(trk8)
            + `BIT(trk7) + `BIT(trk6) + `BIT(trk5) + `BIT(trk4)
            + `BIT(trk3) + `BIT(trk2) + `BIT(trk1) + `BIT(trk0);
        c_tank = c_fixed + c_pvt * n_pvt + c_acq * n_acq + c_trk * n_trk;

        // differential tank
        I(tank_p, tank_n) <+ ddt(c_tank * vd);
        I(tank_p, tank_n) <+ -i_max * tanh(vd / v_knee);
        I(tank_p, tank_n) <+ V(flux) / r_flux;
        I(flux) <+ (ddt(l * V(flux) / r_flux) + r_series * V(flux) / r_flux - vd) / r_flux;

        // The divider's adc_bridge only sees a crossing at the next time point,
        // so this steep internal copy makes the step control place points
        // around every zero crossing of the tank.
        I(steep) <+ ddt(t_steep * V(steep)) + V(steep) - tanh(vd / v_steep);

        // common mode and end capacitance
        I(tank_p, vss) <+ (vcm - mid) / r_cm + ddt(c_end * V(tank_p, vss));
        I(tank_n, vss) <+ (vcm - mid) / r_cm + ddt(c_end * V(tank_n, vss));
    end
endmodule
