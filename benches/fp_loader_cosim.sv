// fp_loader with one input and one output vector for ngspice d_cosim

`timescale 1ns / 1ps

module fp_loader_cosim (
    input  logic [6:0] tester,
    output logic [3:0] loader
);

  // tester = {clk, rst_n, sdi, shift, commit, sweep, strobe}, loader = {sdo, code[2:0]}
  fp_loader loader_under_test (
      .clk   (tester[6]),
      .rst_n (tester[5]),
      .sdi   (tester[4]),
      .shift (tester[3]),
      .commit(tester[2]),
      .sweep (tester[1]),
      .strobe(tester[0]),
      .sdo   (loader[3]),
      .code  (loader[2:0])
  );

endmodule
