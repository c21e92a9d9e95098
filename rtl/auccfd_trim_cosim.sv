// Cosimulation wrapper with one input and one output vector, for d_cosim.
module auccfd_trim_cosim #(
  parameter int K = 1                 // strobes per decision
) (
  input  logic [2:0] in_vec,          // {arm, trim_start, strobe}
  output logic [5:0] out_vec          // {done, thr}
);

  auccfd_trim #(.K(K)) trim (
    .arm       (in_vec[2]),
    .trim_start(in_vec[1]),
    .strobe    (in_vec[0]),
    .thr       (out_vec[4:0]),
    .done      (out_vec[5])
  );

endmodule
