// Reset test of the trim logic: no output bit may be unknown once trim_start has been asserted.
`timescale 1ns / 1ps

module auccfd_trim_reset_tb;

  logic       arm;
  logic       trim_start;
  logic       strobe;
  logic [4:0] thr_single;
  logic [4:0] thr_eight;
  logic       done_single;
  logic       done_eight;

  int unknowns   = 0;
  int samples    = 0;
  int after_done = 0;

  auccfd_trim #(.K(1)) single (
    .arm       (arm),
    .trim_start(trim_start),
    .strobe    (strobe),
    .thr       (thr_single),
    .done      (done_single)
  );

  auccfd_trim #(.K(8)) eight (
    .arm       (arm),
    .trim_start(trim_start),
    .strobe    (strobe),
    .thr       (thr_eight),
    .done      (done_eight)
  );

  task automatic sample(input string when);
    logic [11:0] bits = {done_eight, thr_eight, done_single, thr_single};
    samples++;
    for (int i = 0; i < 12; i++) begin
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN %s: %s bit %0d is %b", when, (i < 6) ? "K 1" : "K 8", i % 6, bits[i]);
      end
    end
  endtask

  // One 500 ns strobe period, 200 ns high, with arm 3 ns into every other strobe.
  task automatic strobe_once(input int index);
    strobe = 1'b1;
    if (index % 2 == 0) begin
      #3  arm = 1'b1;
      #20 arm = 1'b0;
      #177;
    end else begin
      #200;
    end
    sample($sformatf("strobe %0d high", index));
    strobe = 1'b0;
    #1 sample($sformatf("strobe %0d fallen", index));
    #299;
  endtask

  initial begin
    // inputs unknown until the pixel's supply and bridges settle
    arm        = 1'bx;
    strobe     = 1'bx;
    trim_start = 1'bx;
    #50;
    arm        = 1'b0;
    strobe     = 1'b0;
    trim_start = 1'b0;
    #50;

    trim_start = 1'b1;
    #1 sample("trim_start asserted");
    #99;
    trim_start = 1'b0;
    #1 sample("trim_start released");
    #399;

    // until both searches are done and four strobes more, 100 at most
    for (int n = 0; n < 100 && after_done < 4; n++) begin
      strobe_once(n);
      if (done_single === 1'b1 && done_eight === 1'b1) after_done++;
    end

    $display("samples %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
