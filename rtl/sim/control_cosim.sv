// Simulation wrapper of the sequencer for ngspice's d_cosim (Icarus).
// It is not synthesised. It does three things that the co-simulation needs:
// - d_cosim starts every output at 0 in the operating point, so the outputs
//   that reset to 1 (rng, reset) leave here inverted, and the SPICE instance
//   inverts them back;
// - the shim writes the inputs as 0 before the Verilog starts, so rst_n low
//   from time zero makes no negedge; a 1 ns power-up pulse resets the flops;
// - it gives the module a timescale, which d_cosim needs.
`timescale 1ns / 1ps

module control_cosim (
  input  logic refclk,
  input  logic rst_n,
  input  logic range,
  output logic rng_n,
  output logic rng_b,
  output logic reset_n,
  output logic fast,
  output logic ready
);

  logic power_up = 1'b1;
  logic rng, reset;

  initial #1 power_up = 1'b0;

  control sequencer (
    .refclk(refclk),
    .rst_n (rst_n & ~power_up),
    .range (range),
    .rng   (rng),
    .rng_b (rng_b),
    .reset (reset),
    .fast  (fast),
    .ready (ready)
  );

  assign rng_n   = ~rng;
  assign reset_n = ~reset;

endmodule
