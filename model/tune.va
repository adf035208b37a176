`include "constants.vams"
`include "disciplines.vams"

// Replica integrator, three peak detectors and the error integrator that drives VTUNE.
module tarlin_tune(ref, vtune);
    inout ref, vtune;
    electrical ref, vtune;
    electrical out, hold_p, hold_n, hold_ref;

    `include "gm_law.vams"

    // REPLICA
    parameter real ref_mean = 0.9;
    parameter real ref_gain = 0.8 from (0:inf);   // REF to replica input, through the coupling
    parameter real c_rep = 28e-12 from (0:inf);   // per side
    parameter real g_loss = 0.0 from [0:inf);     // per side

    // DETECTORS
    parameter real c_hold = 4e-12 from (0:inf);
    parameter real i_leak = 1e-9 from (0:inf);
    parameter real i_sat = 1e-9 from (0:inf);
    parameter real v_slope = 5e-3 from (0:inf);

    // ERROR INTEGRATOR
    parameter real g_error = 7.5e-8 from (0:inf);  // scaled with the 10 kHz tracking gear, 30 nA against 20
    parameter real c_error = 10e-12 from (0:inf);
    parameter real error_gain = 1e4 from (1:inf);  // DC gain, so that the operating point exists
    parameter real v_preset = 0.2;

    real gm, vin, vout;

    analog begin
        gm = `GM_LAW(V(vtune));
        vin = ref_gain*(V(ref) - ref_mean);
        vout = V(out);

        // REPLICA INTEGRATOR
        I(out) <+ c_rep*ddt(vout) + g_loss*vout - gm*vin;

        // DETECTORS
        // Each side of the replica swings by half its differential output.
        I(hold_p) <+ c_hold*ddt(V(hold_p)) - i_sat*limexp((vout/2 - V(hold_p))/v_slope) + i_leak;
        I(hold_n) <+ c_hold*ddt(V(hold_n)) - i_sat*limexp((-vout/2 - V(hold_n))/v_slope) + i_leak;
        I(hold_ref) <+ c_hold*ddt(V(hold_ref)) - i_sat*limexp((vin - V(hold_ref))/v_slope) + i_leak;

        // ERROR INTEGRATOR
        I(vtune) <+ c_error*ddt(V(vtune)) + g_error/error_gain*(V(vtune) - v_preset)
                    - g_error*(V(hold_ref) - (V(hold_p) + V(hold_n))/2);
    end
endmodule
