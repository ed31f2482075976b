// ============================================================================
// dly_unit.va   Code-set RC delay unit with tanh slicers
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

// Slicers and RC stage on levels normalised to the supply
`define slice(x)         (0.5 * (1.0 + tanh(gain * ((x) - 0.5))))
`define sense(v, steep)  (0.5 * (1.0 + tanh(steep * ((v) / supply - 0.5))))
`define stage(node, src) I(node) <+ node_capacitance / tau * (V(node) - (src)); \
                         I(node) <+ ddt(node_capacitance * V(node));

module dly_unit(in, out, tap, t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10,
                f0, f1, f2, f3, f4, VDD, VSS);

    inout in, out, tap;
    inout t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10;
    inout f0, f1, f2, f3, f4;
    inout VDD, VSS;
    electrical in, out, tap;
    electrical t0, t1, t2, t3, t4, t5, t6, t7, t8, t9, t10;
    electrical f0, f1, f2, f3, f4;
    electrical VDD, VSS;
    electrical x1, x2, x3, x4, x5, x6, x7, x8;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    parameter real d0   = 180e-12 from (0:inf);
    parameter real s    = 75e-12  from [0:inf);
    parameter real L    = 3.9e-12 from [0:inf);
    parameter real gain = 20      from [10:inf);
    // 0 for a fixed delay (receiver, output buffer): the code pins are
    // not read, which spares their slicers in every evaluation.
    parameter integer coded = 1   from [0:1];

    // Fitted tables: the step of each coarse cell and the weight of each
    // fine bit. Left out, they follow s and L. They take any sign, because a
    // measured table need not be monotonic.
    parameter real s1   = s;
    parameter real s2   = s;
    parameter real s3   = s;
    parameter real s4   = s;
    parameter real s5   = s;
    parameter real s6   = s;
    parameter real s7   = s;
    parameter real s8   = s;
    parameter real s9   = s;
    parameter real s10  = s;
    parameter real s11  = s;
    parameter real w0   = L;
    parameter real w1   = 2 * L;
    parameter real w2   = 4 * L;
    parameter real w3   = 8 * L;
    parameter real w4   = 16 * L;

    // Eight stages leave less than a part in 500 of one edge's tail at the
    // next edge when the delay is a quarter period. Three stages left the
    // units 10 ps fast at 533 MHz.
    localparam integer stages           = 8;

    // The input slicer is much steeper than the others, so the delay does
    // not depend on the input edge.
    localparam real    input_gain       = 100;
    localparam real    code_gain        = 40;
    localparam real    node_capacitance = 1e-13;

    real supply, input_level;
    real run, coarse, fine, delay, tau;

    analog begin

        // --------------------------------------------------------------------
        // Code to delay
        // --------------------------------------------------------------------
        supply = max(V(VDD, VSS), 0.1);

        coarse = 0.0;
        fine   = 0.0;
        if (coded) begin
            // Thermometer up to its first zero
            run    = `sense(V(t0, VSS), code_gain);            coarse = run * s1;
            run    = run * `sense(V(t1, VSS), code_gain);      coarse = coarse + run * s2;
            run    = run * `sense(V(t2, VSS), code_gain);      coarse = coarse + run * s3;
            run    = run * `sense(V(t3, VSS), code_gain);      coarse = coarse + run * s4;
            run    = run * `sense(V(t4, VSS), code_gain);      coarse = coarse + run * s5;
            run    = run * `sense(V(t5, VSS), code_gain);      coarse = coarse + run * s6;
            run    = run * `sense(V(t6, VSS), code_gain);      coarse = coarse + run * s7;
            run    = run * `sense(V(t7, VSS), code_gain);      coarse = coarse + run * s8;
            run    = run * `sense(V(t8, VSS), code_gain);      coarse = coarse + run * s9;
            run    = run * `sense(V(t9, VSS), code_gain);      coarse = coarse + run * s10;
            run    = run * `sense(V(t10, VSS), code_gain);     coarse = coarse + run * s11;

            fine = `sense(V(f0, VSS), code_gain) * w0
                 + `sense(V(f1, VSS), code_gain) * w1
                 + `sense(V(f2, VSS), code_gain) * w2
                 + `sense(V(f3, VSS), code_gain) * w3
                 + `sense(V(f4, VSS), code_gain) * w4;
        end

        delay = max(d0 + coarse + fine, 1e-12);

        // An edge from a slicer is spread by the slicer and skewed by the RC
        // curve before it. Each effect delays the next stage by
        // pi^2 tau / (6 gain^2), in stages 2 to 8.
        tau = delay / (stages * ln(2.0) + (stages - 1) * `M_PI * `M_PI / (3.0 * gain * gain));

        // --------------------------------------------------------------------
        // Stages
        // --------------------------------------------------------------------
        input_level = `sense(V(in, VSS), input_gain);

        `stage(x1, input_level)
        `stage(x2, `slice(V(x1)))
        `stage(x3, `slice(V(x2)))
        `stage(x4, `slice(V(x3)))
        `stage(x5, `slice(V(x4)))
        `stage(x6, `slice(V(x5)))
        `stage(x7, `slice(V(x6)))
        `stage(x8, `slice(V(x7)))

        // --------------------------------------------------------------------
        // Outputs
        // --------------------------------------------------------------------
        V(out, VSS) <+ supply * `slice(V(x8));
        V(tap, VSS) <+ supply * `slice(V(x8));

    end

endmodule
