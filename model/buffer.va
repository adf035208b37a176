`include "constants.vams"
`include "disciplines.vams"

// One follower a side, each a conductance from gain times its input into the load.
module tarlin_buffer(inp, inn, outp, outn);
    inout inp, inn, outp, outn;
    electrical inp, inn, outp, outn;

    parameter real gain = 1.0 from (0:inf);
    parameter real gout = 5e-6 from (0:inf);        // S, with the load sets the pole
    parameter real noise_white = 0.0 from [0:inf);  // differential output voltage, V^2/Hz
    parameter real noise_flicker = 0.0 from [0:inf); // V^2/Hz at 1 Hz
    parameter real flicker_exponent = 1.0 from (0:2);

    analog begin
        I(outp) <+ gout*(V(outp) - gain*V(inp));
        I(outn) <+ gout*(V(outn) - gain*V(inn));

        // FOLLOWER NOISE
        // Each side carries half of the differential density, as a current through gout.
        I(outp) <+ white_noise(gout*gout*noise_white/2, "follower_p_white");
        I(outp) <+ flicker_noise(gout*gout*noise_flicker/2, flicker_exponent, "follower_p_flicker");
        I(outn) <+ white_noise(gout*gout*noise_white/2, "follower_n_white");
        I(outn) <+ flicker_noise(gout*gout*noise_flicker/2, flicker_exponent, "follower_n_flicker");
    end
endmodule
