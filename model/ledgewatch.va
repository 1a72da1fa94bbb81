`include "disciplines.vams"
`include "constants.vams"

// filter, comparator and latch of one bit, with sign 1 for overshoot and -1 for undershoot
// The pair charges the sense node off its rail by the overdrive, and past the gain stage's switch point the
// sense node's excess charges the trip node, which sets the latch. A step of overdrive v so sets the latch
// after charge / v + sqrt(2 charge gain_time / v), and the output follows the latch through output_lag.
// The tap follows att by coupling, through vmid and the comparators' gate capacitance.
`define BIT(filter, sense, trip, latch, delayed, out, tau, threshold, coupling, charge, gain_time, sign, output_lag) \
    overdrive = sign * (V(filter) - vmid - coupling * (V(att, vss) - vmid)) - threshold; \
    I(filter) <+ V(filter) - V(att) + tau * ddt(V(filter)); \
    I(sense) <+ charge * ddt(V(sense)) - overdrive + outside(V(sense), sense_limit) * charge / rail_tau; \
    I(trip) <+ gain_time * ddt(V(trip)) - (V(sense) - 1) + outside(V(trip), 1.5) * gain_time / rail_tau; \
    I(latch) <+ latch_tau * ddt(V(latch)) - bistable(V(latch)) \
        - latch_gain * exceeds(V(trip) - 1, set_width) * enable * (1 - V(latch)) \
        + latch_gain * reset * V(latch); \
    I(delayed) <+ V(delayed) - V(latch) + output_lag * ddt(V(delayed)); \
    I(out, vss) <+ (V(out, vss) - V(vdda, vss) * V(delayed)) / output_resistance;

// att, rst and blk are probes, left unconnected by an instance of the macro's fourteen pins
module ledgewatch(rail, vref, range, clr, over0, over1, over2, over3, under0, under1, under2, under3, vdda, vss,
                  att, rst, blk);
    inout rail, vref, range, clr, over0, over1, over2, over3, under0, under1, under2, under3, vdda, vss;
    electrical rail, vref, range, clr, over0, over1, over2, over3, under0, under1, under2, under3, vdda, vss;
    output att, rst, blk;
    electrical att, rst, blk;

    // each state is an internal node, and its voltage is the state's value
    electrical railmean, resetmean, rangemean, holdtime;
    electrical filterover0, filterover1, filterover2, filterover3;
    electrical filterunder0, filterunder1, filterunder2, filterunder3;
    electrical senseover0, senseover1, senseover2, senseover3;
    electrical senseunder0, senseunder1, senseunder2, senseunder3;
    electrical tripover0, tripover1, tripover2, tripover3;
    electrical tripunder0, tripunder1, tripunder2, tripunder3;
    electrical latchover0, latchover1, latchover2, latchover3;
    electrical latchunder0, latchunder1, latchunder2, latchunder3;
    electrical delayedover0, delayedover1, delayedover2, delayedover3;
    electrical delayedunder0, delayedunder1, delayedunder2, delayedunder3;

    parameter real ratio_fine = 0.455 from (0:1];
    parameter real ratio_coarse = 0.235 from (0:1];
    parameter real highpass_tau = 1.05e-07 from (0:inf);
    parameter real reset_coupling = 0.00996 from (-1:1);
    parameter real tau_over0 = 1.23e-09 from (0:inf);
    parameter real tau_over1 = 1.24e-09 from (0:inf);
    parameter real tau_over2 = 1.19e-09 from (0:inf);
    parameter real tau_over3 = 1.16e-09 from (0:inf);
    parameter real tau_under0 = 1.26e-09 from (0:inf);
    parameter real tau_under1 = 1.28e-09 from (0:inf);
    parameter real tau_under2 = 1.26e-09 from (0:inf);
    parameter real tau_under3 = 1.24e-09 from (0:inf);
    parameter real threshold_over0 = 0.0555 from (0:inf);
    parameter real threshold_over1 = 0.141 from (0:inf);
    parameter real threshold_over2 = 0.225 from (0:inf);
    parameter real threshold_over3 = 0.31 from (0:inf);
    parameter real threshold_under0 = 0.053 from (0:inf);
    parameter real threshold_under1 = 0.123 from (0:inf);
    parameter real threshold_under2 = 0.211 from (0:inf);
    parameter real threshold_under3 = 0.293 from (0:inf);
    parameter real coupling_over0 = 0.0277 from [0:1);
    parameter real coupling_over1 = 0.0332 from [0:1);
    parameter real coupling_over2 = 0.0382 from [0:1);
    parameter real coupling_over3 = 0.0408 from [0:1);
    parameter real coupling_under0 = 0.0333 from [0:1);
    parameter real coupling_under1 = 0.04 from [0:1);
    parameter real coupling_under2 = 0.045 from [0:1);
    parameter real coupling_under3 = 0.047 from [0:1);
    parameter real comparator_charge_over0 = 2.12e-10 from (0:inf);
    parameter real comparator_charge_over1 = 1.71e-10 from (0:inf);
    parameter real comparator_charge_over2 = 1.72e-10 from (0:inf);
    parameter real comparator_charge_over3 = 1.58e-10 from (0:inf);
    parameter real comparator_charge_under0 = 1.92e-10 from (0:inf);
    parameter real comparator_charge_under1 = 1.6e-10 from (0:inf);
    parameter real comparator_charge_under2 = 1.41e-10 from (0:inf);
    parameter real comparator_charge_under3 = 1.35e-10 from (0:inf);
    parameter real gain_time_over0 = 7.82e-09 from (0:inf);
    parameter real gain_time_over1 = 1.63e-08 from (0:inf);
    parameter real gain_time_over2 = 1.84e-08 from (0:inf);
    parameter real gain_time_over3 = 2.15e-08 from (0:inf);
    parameter real gain_time_under0 = 1.49e-08 from (0:inf);
    parameter real gain_time_under1 = 2.65e-08 from (0:inf);
    parameter real gain_time_under2 = 3.61e-08 from (0:inf);
    parameter real gain_time_under3 = 3.91e-08 from (0:inf);
    parameter real output_delay_over = 2.81e-09 from (0:inf);
    parameter real output_delay_under = 3.17e-09 from (0:inf);
    parameter real block_time = 9.87e-07 from (0:inf);
    parameter real hold_level = 2.66 from (0:inf);
    parameter real hold_delay = 1.22e-05 from (0:inf);

    localparam real set_width = 0.02;
    localparam real logic_width = 0.02;
    localparam real latch_tau = 0.1e-9;
    localparam real recovery_tau = 1e-9;
    // stiff enough that a state rests within a few thousandths of its rail
    localparam real rail_tau = 1e-12;
    localparam real rail_width = 1e-3;
    localparam real latch_gain = 4;
    localparam real output_resistance = 1e3;
    localparam real hold_hysteresis = 0.2;
    // far beyond the sense node's excess at any step that the comparator law is fitted from
    localparam real sense_limit = 20;

    real vmid, ratio, overdrive, lag_over, lag_under, block_tau, reset, enable, rangelevel, blocked;
    real supplied, dropped, holding;

    // smooth step from 0 to 1 about zero, width sets its slope
    analog function real exceeds;
        input x, width;
        real x, width;
        exceeds = 0.5 * (1 + tanh(x / width));
    endfunction

    // signed distance of x past 0 or top, with a rounded corner and nothing between them, so a state that a
    // stiff pull holds on a rail leaves it freely
    analog function real outside;
        input x, top;
        real x, top;
        begin
            outside = 0;
            if (x < 0)
                outside = x * x / (x - rail_width);
            if (x > top)
                outside = (x - top) * (x - top) / (x - top + rail_width);
        end
    endfunction

    // stable at 0 and 1, unstable at one half, and flat at both, so a held state does not leak
    analog function real bistable;
        input state;
        real state;
        bistable = 2 * latch_gain * state * (1 - state) * (state - 0.5);
    endfunction

    analog begin
        vmid = V(vdda, vss) / 2;

        // a first-order lag crosses one half at ln 2 of its time constant
        lag_over = output_delay_over / ln(2);
        lag_under = output_delay_under / ln(2);
        block_tau = block_time / ln(2);

        // power-on hold
        // holdtime counts one per hold_delay above hold_level and empties hold_hysteresis below it, since
        // emptying at the level itself would pin it near zero for the first 0.1 us. A stiff soft clamp stops
        // it near 1.5, so a steady supply has a finite operating point.
        supplied = exceeds(V(vdda, vss) - hold_level, logic_width);
        dropped = exceeds(hold_level - hold_hysteresis - V(vdda, vss), logic_width);
        I(holdtime) <+ hold_delay * ddt(V(holdtime)) - supplied
            + (dropped * V(holdtime) + exceeds(V(holdtime) - 1.5, set_width) * (V(holdtime) - 1.5))
                * hold_delay / recovery_tau;
        holding = 1 - exceeds(V(holdtime) - 1, set_width);

        // clear
        reset = 1 - (1 - exceeds(V(clr, vss) - vmid, logic_width)) * (1 - holding);

        // attenuator
        // rst couples into att along the bits' wiring, through reset_coupling times the coupling capacitor
        ratio = ratio_fine + (ratio_coarse - ratio_fine) * exceeds(V(range, vss) - vmid, logic_width);
        I(railmean) <+ V(railmean) - V(rail, vss) + highpass_tau * ddt(V(railmean));
        I(resetmean) <+ V(resetmean) - V(vdda, vss) * reset + highpass_tau * ddt(V(resetmean));
        V(att) <+ V(vss) + vmid + ratio * (V(rail, vss) - V(railmean)
            + reset_coupling * (V(vdda, vss) * reset - V(resetmean)));

        // set hold after a range edge
        rangelevel = exceeds(V(range, vss) - vmid, logic_width);
        I(rangemean) <+ V(rangemean) - rangelevel + block_tau * ddt(V(rangemean));
        blocked = exceeds(abs(rangelevel - V(rangemean)) - 0.5, set_width);
        enable = (1 - reset) * (1 - blocked);
        V(rst) <+ V(vss) + V(vdda, vss) * reset;
        V(blk) <+ V(vss) + V(vdda, vss) * blocked;

        // overshoot bits
        `BIT(filterover0, senseover0, tripover0, latchover0, delayedover0, over0, tau_over0, threshold_over0, coupling_over0, comparator_charge_over0, gain_time_over0, 1, lag_over)
        `BIT(filterover1, senseover1, tripover1, latchover1, delayedover1, over1, tau_over1, threshold_over1, coupling_over1, comparator_charge_over1, gain_time_over1, 1, lag_over)
        `BIT(filterover2, senseover2, tripover2, latchover2, delayedover2, over2, tau_over2, threshold_over2, coupling_over2, comparator_charge_over2, gain_time_over2, 1, lag_over)
        `BIT(filterover3, senseover3, tripover3, latchover3, delayedover3, over3, tau_over3, threshold_over3, coupling_over3, comparator_charge_over3, gain_time_over3, 1, lag_over)

        // undershoot bits
        `BIT(filterunder0, senseunder0, tripunder0, latchunder0, delayedunder0, under0, tau_under0, threshold_under0, coupling_under0, comparator_charge_under0, gain_time_under0, -1, lag_under)
        `BIT(filterunder1, senseunder1, tripunder1, latchunder1, delayedunder1, under1, tau_under1, threshold_under1, coupling_under1, comparator_charge_under1, gain_time_under1, -1, lag_under)
        `BIT(filterunder2, senseunder2, tripunder2, latchunder2, delayedunder2, under2, tau_under2, threshold_under2, coupling_under2, comparator_charge_under2, gain_time_under2, -1, lag_under)
        `BIT(filterunder3, senseunder3, tripunder3, latchunder3, delayedunder3, under3, tau_under3, threshold_under3, coupling_under3, comparator_charge_under3, gain_time_under3, -1, lag_under)
    end
endmodule
