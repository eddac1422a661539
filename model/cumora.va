// Cumora envelope model, carrier amplitude in and VDDR, VOUT and PGOOD out
`include "constants.vams"
`include "disciplines.vams"

module cumora_envelope(amp, vddr, vout, pgood, vss);
    input amp;
    inout vddr, vout, pgood, vss;
    electrical amp, vddr, vout, pgood, vss;
    electrical latch;

    // LINK AND RECTIFIER
    parameter real r_ac = 150 from (0:inf);        // source, coil loss and switches, as seen by the fundamental
    parameter real k_link = 1.0 from (0:inf);      // source amplitude to fundamental drive
    parameter real v_drop = 0.1;                   // rectifier drop at no current
    parameter real k_drop = 20 from [0:inf);       // square-law part of the drop, V per root ampere

    // LIMITER
    parameter real v_th = 3.7;                     // VDDR at 100 uA of shunt current
    parameter real v_slope = 2m from (0:inf);      // VDDR rise for each e-fold of shunt current

    // QUIESCENT DRAW
    parameter real i_q0 = 10e-6 from [0:inf);
    parameter real g_q = 1e-6 from [0:inf);

    // LDO
    parameter real v_reg = 1.8 from (0:inf);       // VOUT at no load
    parameter real r_out = 5 from (0:inf);         // load regulation, also sets the loop's transconductance
    parameter real r_on = 100 from (0:inf);        // pass device fully on, sets dropout
    parameter real k_adapt = 0.0 from [0:inf);     // load-tracking bias, as a fraction of the load

    // POWER-GOOD
    parameter real v_rise = 1.71;
    parameter real v_fall = 1.665;
    parameter real w_pg = 2m from (0:inf);         // comparator's input range
    parameter real tau_pg = 1u from (0:inf);

    // Smooth forms keep the model free of corners that stall the time step.
    analog function real softplus;
        input x, scale;
        real x, scale;
        begin
            if (x / scale > 40)
                softplus = x;
            else
                softplus = scale * ln(1 + exp(x / scale));
        end
    endfunction

    analog function real softmin;
        input a, b, scale;
        real a, b, scale;
        begin
            softmin = 0.5 * (a + b - sqrt((a - b) * (a - b) + scale * scale));
        end
    endfunction

    real v_in, v_rect, v_ldo, drive, resistive, square, i_rect, i_shunt, i_quiet, i_reg, i_drop, i_pass, v_trip, goal;

    analog begin
        v_in = V(amp, vss);
        v_rect = V(vddr, vss);
        v_ldo = V(vout, vss);

        // Series-tuned link into a full-wave rectifier. The rectifier input is a square wave of height
        // VDDR plus the drop, whose fundamental is 4/pi of that, and the link current's peak is pi/2 of
        // its rectified average i_rect. With the drop v_drop + k_drop*sqrt(i_rect), the balance
        //   k_link*amp - 4/pi*(VDDR + v_drop) = r_ac*pi/2*i_rect + 4/pi*k_drop*sqrt(i_rect)
        // is a quadratic in sqrt(i_rect).
        drive = softplus(k_link * v_in - 4 / `M_PI * (v_rect + v_drop), 10m);
        resistive = `M_PI * r_ac / 2;
        square = 4 / `M_PI * k_drop;
        i_rect = pow((sqrt(square * square + 4 * resistive * drive) - square) / (2 * resistive), 2);

        // Limiter shunt, the closed loop's curve from 100 uA to 20 mA
        i_shunt = 100u * limexp((v_rect - v_th) / v_slope);

        // Bias, limiter, dividers and power-good
        i_quiet = i_q0 * tanh(v_rect / 0.5) + g_q * v_rect;

        // LDO pass current, the smaller of what the loop asks and what the pass device can give
        i_reg = (v_reg - v_ldo) / r_out;
        i_drop = (v_rect - v_ldo) / r_on;
        i_pass = softplus(softmin(i_reg, i_drop, 10u), 1u);

        I(vddr, vss) <+ -i_rect + i_shunt + i_quiet + (1 + k_adapt) * i_pass;
        I(vout, vss) <+ -i_pass;

        // Power-good latch, trip moved from v_rise to v_fall once high
        v_trip = v_rise - (v_rise - v_fall) * V(latch);
        goal = 0.5 * (1 + tanh((v_ldo - v_trip) / w_pg));
        I(latch) <+ V(latch) - goal + ddt(tau_pg * V(latch));
        V(pgood, vss) <+ v_ldo * V(latch);
    end
endmodule
