`include "constants.vams"
`include "disciplines.vams"

// Node A integrates the input, feedback and damping cells, node B the forward cell.
// Voltages and currents are differential, with each capacitance given per side.
module tarlin_biquad(inp, inn, outp, outn, vtune);
    inout inp, inn, outp, outn, vtune;
    electrical inp, inn, outp, outn, vtune;
    electrical ap, an;

    `include "gm_law.vams"

    // CELL SCALES
    parameter real input_scale = 1.0 from (0:inf);
    parameter real q_scale = 1.0 from [0:inf);
    parameter real loss_b = 0.0 from [0:inf);      // node B conductance over gm

    // NODE CAPACITANCES, PER SIDE
    parameter real ca = 14e-12 from (0:inf);
    parameter real cb = 45e-12 from (0:inf);
    parameter real cin = 0.0 from [0:inf);         // input gates, when the source is resistive

    // DISTORTION AND NOISE OF A UNIT CELL
    parameter real hd3 = 0.0;                      // cubic over linear term, 1/V^2
    parameter real noise_white = 0.0 from [0:inf); // differential output current, A^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf); // A^2/Hz at 1 Hz
    parameter real flicker_exponent = 1.0 from (0:2);

    // The model has no common-mode loop of its own, so each node pair is held about ground.
    parameter real gcm = 1e-6 from (0:inf);

    real gm, vin, va, vb, ia, ib;

    analog begin
        gm = `GM_LAW(V(vtune));
        vin = V(inp, inn);
        va = V(ap, an);
        vb = V(outp, outn);

        // TRANSCONDUCTORS
        ia = gm*(input_scale*(vin + hd3*vin*vin*vin) - (vb + hd3*vb*vb*vb) - q_scale*(va + hd3*va*va*va));
        ib = gm*((va + hd3*va*va*va) - loss_b*vb);

        // INTEGRATOR A
        I(ap) <+ ca*ddt(V(ap)) - ia/2 + gcm*(V(ap) + V(an))/2;
        I(an) <+ ca*ddt(V(an)) + ia/2 + gcm*(V(ap) + V(an))/2;

        // INTEGRATOR B
        I(outp) <+ cb*ddt(V(outp)) - ib/2 + gcm*(V(outp) + V(outn))/2;
        I(outn) <+ cb*ddt(V(outn)) + ib/2 + gcm*(V(outp) + V(outn))/2;

        // INPUT GATES
        I(inp) <+ cin*ddt(V(inp));
        I(inn) <+ cin*ddt(V(inn));

        // CELL NOISE
        // A source between the two sides carries a quarter of the differential density.
        I(ap, an) <+ white_noise((input_scale + 1 + q_scale)*noise_white/4, "cells_a_white");
        I(ap, an) <+ flicker_noise((input_scale + 1 + q_scale)*noise_flicker/4, flicker_exponent, "cells_a_flicker");
        I(outp, outn) <+ white_noise(noise_white/4, "cell_b_white");
        I(outp, outn) <+ flicker_noise(noise_flicker/4, flicker_exponent, "cell_b_flicker");
    end
endmodule
