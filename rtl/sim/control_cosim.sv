// Sequencer wrapper for ngspice's d_cosim, not synthesised.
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

  logic rng, reset;

  // POWER-UP RESET
  // The shim drives every input to 0 before the simulation starts, so rst_n low from
  // time zero makes no negedge and the flops would stay X until a clock edge came
  // with rst_n low. The internal reset is held high for 1 ns and then pulled low for
  // 1 ns, which makes that edge.
  logic [1:0] power_up = 2'd0;
  logic rst_n_internal;

  initial begin
    #1 power_up = 2'd1;
    #1 power_up = 2'd2;
  end

  always_comb begin
    case (power_up)
      2'd0:    rst_n_internal = 1'b1;
      2'd1:    rst_n_internal = 1'b0;
      default: rst_n_internal = rst_n;
    endcase
  end

  control sequencer (
    .refclk(refclk),
    .rst_n (rst_n_internal),
    .range (range),
    .rng   (rng),
    .rng_b (rng_b),
    .reset (reset),
    .fast  (fast),
    .ready (ready)
  );

  // d_cosim starts every output at 0, so the outputs that reset to 1 leave inverted
  // and the SPICE instance inverts them back.
  assign rng_n   = ~rng;
  assign reset_n = ~reset;

endmodule
