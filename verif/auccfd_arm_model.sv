// Behavioural arming path for the trim logic's testbench.
`timescale 1ns / 1ps

module auccfd_arm_model (
  input  logic       strobe,
  input  logic [4:0] thr,
  input  real        offset_fc,       // threshold at code 0
  input  real        lsb_fc,
  input  real        noise_fc,        // rms, added to the charge
  input  int         seed,
  input  real        rest_fc,         // resting input
  input  real        settle_ns,
  input  logic       quiet,           // the next strobe injects nothing
  output logic       arm
);

  localparam real CHARGE_FC = 1.0;
  localparam real DELAY_NS  = 3.0;
  localparam real WIDTH_NS  = 20.0;

  int unsigned state = 32'h2545f491;  // noise generator, seed 0
  int          seeded_with = 0;
  int unsigned moves = 0;             // code or offset changes
  logic        fired = 1'b0;
  logic        resting = 1'b0;

  assign arm = fired | resting;

  // NOISE
  // xorshift32 and a sum of twelve uniforms for a Gaussian, so the draws follow the
  // seed port alone and never the simulator's own seed.
  function automatic int unsigned next_state(int unsigned value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  function automatic real draw_gaussian(inout int unsigned value);
    real sum = 0.0;
    for (int i = 0; i < 12; i++) begin
      value = next_state(value);
      sum += real'(value) / 4294967296.0;
    end
    return sum - 6.0;
  endfunction

  // RESTING ARM
  // A threshold below the resting input holds arm high. It rises settle_ns after the
  // code moves there and falls at once when the code moves away, as the transistor
  // pixel's arm did at ff_hot (216 ns and 2.5 ns after the code changed).
  always @(thr, offset_fc, rest_fc) begin
    automatic int unsigned move = ++moves;
    if (offset_fc + real'(thr) * lsb_fc >= rest_fc) begin
      resting = 1'b0;
    end else begin
      fork
        begin
          #(settle_ns);
          if (moves == move) resting = 1'b1;
        end
      join_none
    end
  end

  // INJECTION
  always @(posedge strobe) begin
    real charge;
    real threshold;

    if (seed != seeded_with) begin
      state       = (seed == 0) ? 32'h2545f491 : seed;
      seeded_with = seed;
    end

    charge    = CHARGE_FC;
    if (noise_fc > 0.0) charge += noise_fc * draw_gaussian(state);
    threshold = offset_fc + real'(thr) * lsb_fc;

    if (!quiet && charge > threshold) begin
      #(DELAY_NS) fired = 1'b1;
      #(WIDTH_NS) fired = 1'b0;
    end
  end

endmodule
