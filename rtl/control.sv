// Start-up and range-change sequencer for the tuning loop.
module control (
  input  logic refclk,
  input  logic rst_n,
  input  logic range,
  output logic rng,
  output logic rng_b,
  output logic reset,
  output logic fast,
  output logic ready
);

  localparam logic [3:0] ResetLast = 4'd4;   // 5 cycles
  localparam logic [3:0] FastLast = 4'd11;   // 12 cycles
  localparam logic [3:0] ReadyLast = 4'd14;  // 15 cycles

  logic [3:0] count;

  // SEQUENCER
  // range cannot be copied while rst_n is low, so rng resets to 1 and the
  // first edge resamples it, restarting the reset phase if range is 0.
  // Release of rst_n needs no synchronizer: the first edge moves only count[0]
  // or rng, so a missed removal time costs one cycle and nothing else.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      rng   <= 1'b1;
      reset <= 1'b1;
      fast  <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else if (range != rng) begin
      rng   <= range;
      reset <= 1'b1;
      fast  <= 1'b0;
      ready <= 1'b0;
      count <= '0;
    end else if (reset) begin
      if (count == ResetLast) begin
        reset <= 1'b0;
        fast  <= 1'b1;
        count <= '0;
      end else begin
        count <= count + 4'd1;
      end
    end else if (fast) begin
      if (count == FastLast) begin
        fast  <= 1'b0;
        count <= '0;
      end else begin
        count <= count + 4'd1;
      end
    end else if (!ready) begin
      if (count == ReadyLast) begin
        ready <= 1'b1;
      end else begin
        count <= count + 4'd1;
      end
    end
  end

  assign rng_b = ~rng;

endmodule
