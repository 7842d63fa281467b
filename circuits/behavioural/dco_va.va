// Behavioural DCO for the settling run, fitted to the dco bench's bank tables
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
    electrical phase;

    // tank, differential
    parameter real l = 1.0e-9 from (0:inf);
    parameter real c_fixed = 5.2e-12 from (0:inf);

    // capacitance of each bank bit, differential
    parameter real c_pvt0 = 75e-15 from [0:inf);
    parameter real c_pvt1 = 150e-15 from [0:inf);
    parameter real c_pvt2 = 300e-15 from [0:inf);
    parameter real c_pvt3 = 600e-15 from [0:inf);
    parameter real c_pvt4 = 1200e-15 from [0:inf);
    parameter real c_acq0 = 7.3e-15 from [0:inf);
    parameter real c_acq1 = 14.6e-15 from [0:inf);
    parameter real c_acq2 = 29.2e-15 from [0:inf);
    parameter real c_acq3 = 58.4e-15 from [0:inf);
    parameter real c_acq4 = 116.8e-15 from [0:inf);
    parameter real c_trk0 = 0.79e-15 from [0:inf);
    parameter real c_trk1 = 0.79e-15 from [0:inf);
    parameter real c_trk2 = 0.79e-15 from [0:inf);
    parameter real c_trk3 = 0.79e-15 from [0:inf);
    parameter real c_trk4 = 0.79e-15 from [0:inf);
    parameter real c_trk5 = 0.79e-15 from [0:inf);
    parameter real c_trk6 = 0.79e-15 from [0:inf);
    parameter real c_trk7 = 0.79e-15 from [0:inf);
    parameter real c_trk8 = 0.79e-15 from [0:inf);
    parameter real c_trk9 = 0.79e-15 from [0:inf);
    parameter real c_trk10 = 0.79e-15 from [0:inf);
    parameter real c_trk11 = 0.79e-15 from [0:inf);
    parameter real c_trk12 = 0.79e-15 from [0:inf);
    parameter real c_trk13 = 0.79e-15 from [0:inf);
    parameter real c_trk14 = 0.79e-15 from [0:inf);
    parameter real c_trk15 = 0.79e-15 from [0:inf);

    // pushing, as a frequency shift from the nominal supply and tail current
    parameter real supply_push = 0 from (-inf:inf);
    parameter real v_nominal = 1.2 from (0:inf);
    parameter real tail_push = 0 from (-inf:inf);
    parameter real tail_offset = 0 from (-inf:inf);

    // output
    parameter real amplitude = 0.8 from (0:inf);
    parameter real idd = 0 from [0:inf);
    parameter real r_out = 10 from (0:inf);
    parameter real phase_start = 0 from [0:1);

    parameter real v_logic = 0.02 from (0:inf);
    parameter real t_land = 0.5e-12 from (0:inf);

    // V(phase) counts cycles, and its node carries a charge of phase times this
    parameter real t_phase = 1e-9 from (0:inf);

    real mid, c_tank, freq, run, vd, cycle;

    analog begin
        mid = 0.5 * V(vdd, vss);

        // codes
        c_tank = c_fixed
            + c_pvt4*`BIT(pvt4) + c_pvt3*`BIT(pvt3) + c_pvt2*`BIT(pvt2)
            + c_pvt1*`BIT(pvt1) + c_pvt0*`BIT(pvt0)
            + c_acq4*`BIT(acq4) + c_acq3*`BIT(acq3) + c_acq2*`BIT(acq2)
            + c_acq1*`BIT(acq1) + c_acq0*`BIT(acq0)
            + c_trk15*`BIT(trk15) + c_trk14*`BIT(trk14) + c_trk13*`BIT(trk13)
            + c_trk12*`BIT(trk12) + c_trk11*`BIT(trk11) + c_trk10*`BIT(trk10)
            + c_trk9*`BIT(trk9) + c_trk8*`BIT(trk8) + c_trk7*`BIT(trk7)
            + c_trk6*`BIT(trk6) + c_trk5*`BIT(trk5) + c_trk4*`BIT(trk4)
            + c_trk3*`BIT(trk3) + c_trk2*`BIT(trk2) + c_trk1*`BIT(trk1)
            + c_trk0*`BIT(trk0);
        freq = 1.0 / (2.0 * `M_PI * sqrt(l * c_tank))
            + supply_push * (V(vdd, vss) - v_nominal) + tail_push * tail_offset;

        // The oscillator is integrated as a phase rather than as an LC tank. The
        // trapezoidal rule is exact on a phase ramp, so the model runs at the
        // table frequency whatever steps the loop takes. The phase is held at
        // zero in the operating point.
        run = ($abstime > 0) ? 1.0 : 0.0;
        I(phase) <+ ddt(t_phase * V(phase)) - run * t_phase * freq + 1e-12 * V(phase);

        vd = 0.5 * amplitude * sin(2.0 * `M_PI * (V(phase) + phase_start));
        I(tank_p, vss) <+ (V(tank_p, vss) - mid - vd) / r_out;
        I(tank_n, vss) <+ (V(tank_n, vss) - mid + vd) / r_out;
        I(vdd, vss) <+ idd;

        // The divider's adc_bridge only sees a crossing at the next time point,
        // which with 8 ps steps moves div by up to 8 ps. The step is bounded so
        // that a time point lands t_land after every rising zero crossing.
        cycle = V(phase) + phase_start;
        $bound_step((1.0 - (cycle - floor(cycle))) / freq + t_land);
    end
endmodule
