//==============================================================================
// saw_envelope.va   envelope model of the SAW oscillator
//==============================================================================
`include "disciplines.vams"
`include "constants.vams"

// The slow states are the amplitude A and the phase of the motional current.
// With the circuit's impedance Zc(A, n) across the resonator at count n,
//
//   dA/dt   = A (-Re Zc(A, n) - Rs) / (2 Ls)
//   dphi/dt = -(Im Zc(A, n) + Xm) / (2 Ls),   Xm = w0 Ls - 1 / (w0 Cs)
//
// so phi is the phase against a 622.31 MHz carrier. A is integrated as ln A,
// because it starts at the thermal level sqrt(k T / Ls), about 10 nA, and
// ends near 5 mA.
//
// Re Zc and Im Zc are tables against A at counts 8 and 7, the counts that
// back-off visits. The count arrives as a voltage (the number of enabled
// segments) and the tables are blended between the two counts while the
// segment enables switch. Below the first amplitude the first entry holds,
// and above the last the last slope continues.
//
// The comparator is a third table, the detector's held step over its
// replica against A at each count, and amp_hi is high where it is positive.
// The xout swing flattens once the chain limits, so this step is not
// monotonic in A. amp_hi is continuous, and the logic samples it on its own
// clock.

module saw_envelope(enable, count, amp, phase, amp_hi);
    input  enable, count;
    output amp, phase, amp_hi;
    electrical enable, count, amp, phase, amp_hi;
    electrical log_amp;

    //---- resonator, BVD bench model ------------------------------------------
    parameter real rs    = 12.89     from (0:inf);
    parameter real ls    = 35.308e-6 from (0:inf);
    parameter real cs    = 1.853e-15 from (0:inf);
    parameter real f0    = 622.31e6  from (0:inf);

    //---- amplitude grid of the tables (A peak) -------------------------------
    parameter real a1 = 0.1e-3  from (0:inf);
    parameter real a2 = 1e-3    from (0:inf);
    parameter real a3 = 2.5e-3  from (0:inf);
    parameter real a4 = 4e-3    from (0:inf);
    parameter real a5 = 5.5e-3  from (0:inf);
    parameter real a6 = 8.0e-3  from (0:inf);

    //---- -Re Zc (ohm), 8 segments --------------------------------------------
    parameter real r8_1 = 0, r8_2 = 0, r8_3 = 0, r8_4 = 0, r8_5 = 0, r8_6 = 0;
    //---- -Re Zc (ohm), 7 segments --------------------------------------------
    parameter real r7_1 = 0, r7_2 = 0, r7_3 = 0, r7_4 = 0, r7_5 = 0, r7_6 = 0;
    //---- Im Zc (ohm), 8 segments ---------------------------------------------
    parameter real x8_1 = 0, x8_2 = 0, x8_3 = 0, x8_4 = 0, x8_5 = 0, x8_6 = 0;
    //---- Im Zc (ohm), 7 segments ---------------------------------------------
    parameter real x7_1 = 0, x7_2 = 0, x7_3 = 0, x7_4 = 0, x7_5 = 0, x7_6 = 0;

    //---- detector step over its replica (V), 8 and 7 segments ---------------
    parameter real d8_1 = -1, d8_2 = -1, d8_3 = -1, d8_4 = -1, d8_5 = -1, d8_6 = -1;
    parameter real d7_1 = -1, d7_2 = -1, d7_3 = -1, d7_4 = -1, d7_5 = -1, d7_6 = -1;
    parameter real vhigh = 1.8 from (0:inf);

    real w0, xm, amp_start, weight, a, negre, reac, held;

    // The tables default to no gain and a detector that never trips, so an
    // instance that is given no fit never starts.

    //---- piecewise-linear table --------------------------------------------
    analog function real lookup;
        input x, x1, x2, x3, x4, x5, x6, y1, y2, y3, y4, y5, y6;
        real  x, x1, x2, x3, x4, x5, x6, y1, y2, y3, y4, y5, y6;
        begin
            if (x <= x1)
                lookup = y1;
            else if (x <= x2)
                lookup = y1 + (y2 - y1) * (x - x1) / (x2 - x1);
            else if (x <= x3)
                lookup = y2 + (y3 - y2) * (x - x2) / (x3 - x2);
            else if (x <= x4)
                lookup = y3 + (y4 - y3) * (x - x3) / (x4 - x3);
            else if (x <= x5)
                lookup = y4 + (y5 - y4) * (x - x4) / (x5 - x4);
            else
                lookup = y5 + (y6 - y5) * (x - x5) / (x6 - x5);
        end
    endfunction

    analog begin
        w0        = 2 * `M_PI * f0;
        xm        = w0 * ls - 1 / (w0 * cs);
        amp_start = sqrt(`P_K * $temperature / ls);

        //---- count between the two tables -------------------------------------
        weight = min(max(V(count) - 7, 0), 1);

        a     = exp(V(log_amp));
        negre = weight       * lookup(a, a1, a2, a3, a4, a5, a6, r8_1, r8_2, r8_3, r8_4, r8_5, r8_6)
              + (1 - weight) * lookup(a, a1, a2, a3, a4, a5, a6, r7_1, r7_2, r7_3, r7_4, r7_5, r7_6);
        reac  = weight       * lookup(a, a1, a2, a3, a4, a5, a6, x8_1, x8_2, x8_3, x8_4, x8_5, x8_6)
              + (1 - weight) * lookup(a, a1, a2, a3, a4, a5, a6, x7_1, x7_2, x7_3, x7_4, x7_5, x7_6);
        held  = weight       * lookup(a, a1, a2, a3, a4, a5, a6, d8_1, d8_2, d8_3, d8_4, d8_5, d8_6)
              + (1 - weight) * lookup(a, a1, a2, a3, a4, a5, a6, d7_1, d7_2, d7_3, d7_4, d7_5, d7_6);

        //---- slow states ------------------------------------------------------
        // Before enable both states are held, ln A at the thermal level and
        // phi at zero, through a 1 ns pull.
        I(log_amp) <+ ddt(V(log_amp)) - V(enable) * (negre - rs) / (2 * ls)
                    + (1 - V(enable)) * (V(log_amp) - ln(amp_start)) / 1e-9;
        I(phase)   <+ ddt(V(phase)) + V(enable) * (reac + xm) / (2 * ls)
                    + (1 - V(enable)) * V(phase) / 1e-9;

        //---- outputs ----------------------------------------------------------
        // amp in mA, so that one volt is one milliampere
        V(amp)    <+ 1e3 * a;
        V(amp_hi) <+ 0.5 * vhigh * (1 + tanh(held / 1e-4));
    end
endmodule
