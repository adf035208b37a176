`timescale 1us / 1ns

module tb_control;

  logic refclk = 1'b0;
  logic rst_n;
  logic range = 1'b1;
  logic rng, rng_b, reset, fast, ready;

  int failures = 0;
  int unknown_outputs = 0;

  control dut (.*);

  always #50 refclk = ~refclk;  // 10 kHz

  // UNKNOWN OUTPUTS
  always @(negedge refclk or posedge refclk or negedge rst_n) begin
    #1;
    if ((^{rng, rng_b, reset, fast, ready}) === 1'bx) begin
      unknown_outputs++;
      $display("%t: unknown output rng=%b rng_b=%b reset=%b fast=%b ready=%b",
               $time, rng, rng_b, reset, fast, ready);
    end
  end

  // CHECKS
  task automatic expect_outputs(string step, logic want_rng, logic want_reset,
                                logic want_fast, logic want_ready);
    if (rng !== want_rng || rng_b !== !want_rng || reset !== want_reset ||
        fast !== want_fast || ready !== want_ready) begin
      failures++;
      $display("%t: %s: got rng=%b rng_b=%b reset=%b fast=%b ready=%b, want %b %b %b %b %b",
               $time, step, rng, rng_b, reset, fast, ready,
               want_rng, !want_rng, want_reset, want_fast, want_ready);
    end
  endtask

  task automatic next_edge();
    @(posedge refclk);
    #1;
  endtask

  // Call just after the edge (or reset release) that starts the reset phase.
  task automatic expect_sequence(string name, logic want_rng);
    for (int k = 1; k <= 5; k++) begin
      next_edge();
      expect_outputs($sformatf("%s reset edge %0d", name, k), want_rng, k < 5, k == 5, 1'b0);
    end
    for (int k = 1; k <= 12; k++) begin
      next_edge();
      expect_outputs($sformatf("%s fast edge %0d", name, k), want_rng, 1'b0, k < 12, 1'b0);
    end
    for (int k = 1; k <= 15; k++) begin
      next_edge();
      expect_outputs($sformatf("%s tracking edge %0d", name, k), want_rng, 1'b0, 1'b0, k == 15);
    end
    repeat (3) begin
      next_edge();
      expect_outputs($sformatf("%s ready", name), want_rng, 1'b0, 1'b0, 1'b1);
    end
  endtask

  task automatic change_range(string name, logic value);
    #20 range = value;
    next_edge();
    expect_outputs($sformatf("%s restart edge", name), value, 1'b1, 1'b0, 1'b0);
  endtask

  initial begin
    $timeformat(-6, 0, " us", 0);

    // power-up in reset, 10 kHz range
    rst_n = 1'b0;
    #1;
    expect_outputs("under reset", 1'b1, 1'b1, 1'b0, 1'b0);
    repeat (3) next_edge();
    expect_outputs("held in reset", 1'b1, 1'b1, 1'b0, 1'b0);
    #20 rst_n = 1'b1;
    expect_sequence("power-up", 1'b1);

    // range change while tracking
    change_range("to 1 kHz", 1'b0);
    expect_sequence("to 1 kHz", 1'b0);

    // range change during the fast phase
    change_range("to 10 kHz", 1'b1);
    repeat (7) next_edge();
    expect_outputs("fast before change", 1'b1, 1'b0, 1'b1, 1'b0);
    change_range("back to 1 kHz", 1'b0);
    expect_sequence("back to 1 kHz", 1'b0);

    // pulse on range between edges is ignored
    #20 range = 1'b1;
    #20 range = 1'b0;
    next_edge();
    expect_outputs("range pulse", 1'b0, 1'b0, 1'b0, 1'b1);

    // reset while tracking, released with range at 0
    #20 rst_n = 1'b0;
    #1;
    expect_outputs("asynchronous reset", 1'b1, 1'b1, 1'b0, 1'b0);
    repeat (2) next_edge();
    #20 rst_n = 1'b1;
    next_edge();
    expect_outputs("first edge resamples range", 1'b0, 1'b1, 1'b0, 1'b0);
    expect_sequence("reset with range 0", 1'b0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sequence_failures = %0d", failures);
    if (failures != 0 || unknown_outputs != 0) $fatal(1, "control bench failed");
    $finish;
  end

  initial begin
    #100_000;
    $fatal(1, "control bench timed out");
  end

endmodule
