`include "disciplines.vams"
`include "constants.vams"

// filter, comparator and latch of one bit, with sign 1 for overshoot and -1 for undershoot
// the comparator integrates its overdrive and sets the latch at comparator_charge, and the output follows
// the latch through a lag of the fixed delay, so a step of overdrive v sets the output after
// comparator_delay plus comparator_charge over v
`define BIT(filter, charge, latch, delayed, out, tau, threshold, sign) \
    overdrive = sign * (V(filter) - vmid) - threshold; \
    I(filter) <+ V(filter) - V(att) + tau * ddt(V(filter)); \
    I(charge) <+ recovery_tau * ddt(V(charge)) \
        - recovery_tau * exceeds(overdrive, decision_width) * exceeds(1.5 - V(charge), set_width) \
            * overdrive / comparator_charge \
        + (1 - exceeds(overdrive, decision_width)) * V(charge); \
    I(latch) <+ latch_tau * ddt(V(latch)) - bistable(V(latch)) \
        - latch_gain * exceeds(V(charge) - 1, set_width) * enable * (1 - V(latch)) \
        + latch_gain * reset * V(latch); \
    I(delayed) <+ V(delayed) - V(latch) + comparator_tau * ddt(V(delayed)); \
    I(out, vss) <+ (V(out, vss) - V(vdda, vss) * V(delayed)) / output_resistance;

// att, rst and blk are probes, left unconnected by an instance of the macro's fourteen pins
module ledgewatch(rail, vref, range, clr, over0, over1, over2, over3, under0, under1, under2, under3, vdda, vss,
                  att, rst, blk);
    inout rail, vref, range, clr, over0, over1, over2, over3, under0, under1, under2, under3, vdda, vss;
    electrical rail, vref, range, clr, over0, over1, over2, over3, under0, under1, under2, under3, vdda, vss;
    output att, rst, blk;
    electrical att, rst, blk;

    // each state is an internal node with unit conductance, and its voltage is the state's value
    electrical railmean, rangemean;
    electrical filterover0, filterover1, filterover2, filterover3;
    electrical filterunder0, filterunder1, filterunder2, filterunder3;
    electrical chargeover0, chargeover1, chargeover2, chargeover3;
    electrical chargeunder0, chargeunder1, chargeunder2, chargeunder3;
    electrical delayedover0, delayedover1, delayedover2, delayedover3;
    electrical delayedunder0, delayedunder1, delayedunder2, delayedunder3;
    electrical latchover0, latchover1, latchover2, latchover3;
    electrical latchunder0, latchunder1, latchunder2, latchunder3;

    parameter real ratio_fine = 0.5 from (0:1];
    parameter real ratio_coarse = 0.25 from (0:1];
    parameter real highpass_tau = 80e-9 from (0:inf);
    parameter real tau_over0 = 1.27e-9 from (0:inf);
    parameter real tau_over1 = 1.27e-9 from (0:inf);
    parameter real tau_over2 = 1.27e-9 from (0:inf);
    parameter real tau_over3 = 1.27e-9 from (0:inf);
    parameter real tau_under0 = 1.27e-9 from (0:inf);
    parameter real tau_under1 = 1.27e-9 from (0:inf);
    parameter real tau_under2 = 1.27e-9 from (0:inf);
    parameter real tau_under3 = 1.27e-9 from (0:inf);
    parameter real threshold_over0 = 0.125 from (0:inf);
    parameter real threshold_over1 = 0.25 from (0:inf);
    parameter real threshold_over2 = 0.375 from (0:inf);
    parameter real threshold_over3 = 0.5 from (0:inf);
    parameter real threshold_under0 = 0.125 from (0:inf);
    parameter real threshold_under1 = 0.25 from (0:inf);
    parameter real threshold_under2 = 0.375 from (0:inf);
    parameter real threshold_under3 = 0.5 from (0:inf);
    parameter real comparator_charge = 0.457e-9 from (0:inf);
    parameter real comparator_delay = 7e-9 from (0:inf);
    parameter real block_time = 0.4e-6 from (0:inf);
    parameter real hold_level = 2.7 from (0:inf);

    localparam real decision_width = 1e-3;
    localparam real set_width = 0.02;
    localparam real logic_width = 0.02;
    localparam real latch_tau = 0.1e-9;
    localparam real recovery_tau = 1e-9;
    localparam real latch_gain = 4;
    localparam real output_resistance = 1e3;

    real vmid, ratio, overdrive, comparator_tau, block_tau, reset, enable, rangelevel, blocked;

    // smooth step from 0 to 1 about zero, width sets its slope
    analog function real exceeds;
        input x, width;
        real x, width;
        exceeds = 0.5 * (1 + tanh(x / width));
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
        comparator_tau = comparator_delay / ln(2);
        block_tau = block_time / ln(2);

        // attenuator
        ratio = ratio_fine + (ratio_coarse - ratio_fine) * exceeds(V(range, vss) - vmid, logic_width);
        I(railmean) <+ V(railmean) - V(rail, vss) + highpass_tau * ddt(V(railmean));
        V(att) <+ V(vss) + vmid + ratio * (V(rail, vss) - V(railmean));

        // clear and power-on hold
        reset = 1 - (1 - exceeds(V(clr, vss) - vmid, logic_width))
                  * (1 - exceeds(hold_level - V(vdda, vss), logic_width));

        // set hold after a range edge
        rangelevel = exceeds(V(range, vss) - vmid, logic_width);
        I(rangemean) <+ V(rangemean) - rangelevel + block_tau * ddt(V(rangemean));
        blocked = exceeds(abs(rangelevel - V(rangemean)) - 0.5, set_width);
        enable = (1 - reset) * (1 - blocked);
        V(rst) <+ V(vss) + V(vdda, vss) * reset;
        V(blk) <+ V(vss) + V(vdda, vss) * blocked;

        // overshoot bits
        `BIT(filterover0, chargeover0, latchover0, delayedover0, over0, tau_over0, threshold_over0, 1)
        `BIT(filterover1, chargeover1, latchover1, delayedover1, over1, tau_over1, threshold_over1, 1)
        `BIT(filterover2, chargeover2, latchover2, delayedover2, over2, tau_over2, threshold_over2, 1)
        `BIT(filterover3, chargeover3, latchover3, delayedover3, over3, tau_over3, threshold_over3, 1)

        // undershoot bits
        `BIT(filterunder0, chargeunder0, latchunder0, delayedunder0, under0, tau_under0, threshold_under0, -1)
        `BIT(filterunder1, chargeunder1, latchunder1, delayedunder1, under1, tau_under1, threshold_under1, -1)
        `BIT(filterunder2, chargeunder2, latchunder2, delayedunder2, under2, tau_under2, threshold_under2, -1)
        `BIT(filterunder3, chargeunder3, latchunder3, delayedunder3, under3, tau_under3, threshold_under3, -1)
    end
endmodule
