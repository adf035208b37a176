// Unit transconductor gm against VTUNE, a quadratic about vtune_ref
parameter real vtune_ref = 0.2 from (0:inf);
parameter real gm_ref = 1.7e-6 from (0:inf);   // S at vtune_ref
parameter real gm_slope = 8.5e-6;              // S/V
parameter real gm_curve = 0.0;                 // S/V^2

// The floor keeps the Jacobian whole where VTUNE starts at zero in the first iteration.
`define GM_LAW(v) max(gm_ref + gm_slope*((v) - vtune_ref) + gm_curve*((v) - vtune_ref)*((v) - vtune_ref), 0.05*gm_ref)
