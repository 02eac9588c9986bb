// fp_pair_loader with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

module fp_pair_loader_cosim (
    input  logic [7:0] tester,
    output logic [6:0] loader
);

  // tester = {clk, rst_n, sdi, shift, commit, sweep, strobe, side}, loader = {sdo, code_p[2:0], code_n[2:0]}
  fp_pair_loader loader_under_test (
      .clk   (tester[7]),
      .rst_n (tester[6]),
      .sdi   (tester[5]),
      .shift (tester[4]),
      .commit(tester[3]),
      .sweep (tester[2]),
      .strobe(tester[1]),
      .side  (tester[0]),
      .sdo   (loader[6]),
      .code_p(loader[5:3]),
      .code_n(loader[2:0])
  );

endmodule
