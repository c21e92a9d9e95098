// Binary search of the arming threshold code on injected test strobes.
module auccfd_trim #(
  parameter int K = 1                 // strobes per decision
) (
  input  logic       arm,
  input  logic       trim_start,
  input  logic       strobe,
  output logic [4:0] thr,
  output logic       done
);

  localparam int CW = $clog2(K + 1);

  logic          phase;               // catch flip-flop in use this strobe
  logic          caught_even;
  logic          caught_odd;
  logic          resting;             // arm already high when the strobe rose
  logic [1:0]    clear;
  logic [2:0]    bit_index;
  logic [CW-1:0] trials;
  logic [CW-1:0] fired;
  logic          hit_now;
  logic [CW:0]   fired_total;

  // ARM CATCH
  // Two catch flip-flops take turns. The one sampled at a falling strobe edge is
  // cleared only after the phase register has moved on, so the sample can't race
  // its own clear; the other one was released a whole strobe period earlier.
  // A strobe fires when arm is high at any time while the strobe is high. The catch
  // flip-flop in use is released while the strobe is still low, so it sets only on
  // an arm edge in the high time, and then holds until its clear; an arm pulse in the
  // low time (chatter, a hit between strobes) does not count. A code whose threshold
  // lies below the resting input holds arm high with no edge in the strobe, so arm is
  // also sampled at the rising strobe edge.
  assign clear[0] = phase | trim_start;
  assign clear[1] = ~phase | trim_start;

  always_ff @(posedge arm or posedge clear[0]) begin
    if (clear[0]) caught_even <= 1'b0;
    else          caught_even <= caught_even | strobe;
  end

  always_ff @(posedge arm or posedge clear[1]) begin
    if (clear[1]) caught_odd <= 1'b0;
    else          caught_odd <= caught_odd | strobe;
  end

  always_ff @(posedge strobe or posedge trim_start) begin
    if (trim_start) resting <= 1'b0;
    else            resting <= arm;
  end

  assign hit_now     = resting | (phase ? caught_odd : caught_even);
  assign fired_total = {1'b0, fired} + {{CW{1'b0}}, hit_now};

  // SEARCH
  always_ff @(negedge strobe or posedge trim_start) begin
    if (trim_start) begin
      phase     <= 1'b0;
      thr       <= 5'b10000;
      bit_index <= 3'd4;
      trials    <= '0;
      fired     <= '0;
      done      <= 1'b0;
    end else if (!done) begin
      phase <= ~phase;
      if (trials == CW'(K - 1)) begin
        trials <= '0;
        fired  <= '0;
        thr[bit_index] <= (2 * fired_total >= (CW + 1)'(K));
        if (bit_index == 3'd0) begin
          done <= 1'b1;
        end else begin
          thr[bit_index - 3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end else begin
        trials <= trials + 1'b1;
        fired  <= fired_total[CW-1:0];
      end
    end
  end

endmodule
