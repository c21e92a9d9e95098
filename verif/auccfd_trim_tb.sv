// Self-checking testbench of the trim search at one, three and eight strobes per decision.
`timescale 1ns / 1ps

module auccfd_trim_tb;

  int   failures[3];
  int   checks[3];
  logic finished[3];

  auccfd_trim_harness #(.K(1)) single (.failures(failures[0]), .checks(checks[0]), .finished(finished[0]));
  auccfd_trim_harness #(.K(3)) odd    (.failures(failures[1]), .checks(checks[1]), .finished(finished[1]));
  auccfd_trim_harness #(.K(8)) eight  (.failures(failures[2]), .checks(checks[2]), .finished(finished[2]));

  initial begin
    wait (finished[0] === 1'b1 && finished[1] === 1'b1 && finished[2] === 1'b1);
    $display("checks %0d", checks[0] + checks[1] + checks[2]);
    $display("failures = %0d", failures[0] + failures[1] + failures[2]);
    $finish;
  end

endmodule
