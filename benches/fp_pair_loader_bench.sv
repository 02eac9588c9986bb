// fp_pair_loader driving the banks of two channel models, for the cocotb testbench in pair_loader_tester.py

`timescale 1ps / 1fs

module fp_pair_loader_bench;

  // Tester side
  logic clk;
  logic rst_n;
  logic sdi;
  logic shift;
  logic commit;
  logic sweep;
  logic strobe;
  logic side;
  logic sdo;
  logic [2:0] code_p;
  logic [2:0] code_n;

  // Measurement side, one launch and one bond for each pad
  logic launch_p;
  logic launch_n;
  logic done_p;
  logic done_n;
  logic channel_launch_p;
  logic channel_launch_n;
  real  inductance_p;
  real  resistance_p;
  real  inductance_n;
  real  resistance_n;
  int   measurements;
  string waves;

  fp_pair_loader loader (
      .clk   (clk),
      .rst_n (rst_n),
      .sdi   (sdi),
      .shift (shift),
      .commit(commit),
      .sweep (sweep),
      .strobe(strobe),
      .side  (side),
      .sdo   (sdo),
      .code_p(code_p),
      .code_n(code_n)
  );

  fp_channel_model channel_p (
      .code  (code_p),
      .launch(channel_launch_p),
      .done  (done_p)
  );

  fp_channel_model channel_n (
      .code  (code_n),
      .launch(channel_launch_n),
      .done  (done_n)
  );

  initial begin
    string parameters;
    channel_launch_p = 1'b0;
    channel_launch_n = 1'b0;
    measurements = 0;
    inductance_p = 0.0;
    resistance_p = 0.0;
    inductance_n = 0.0;
    resistance_n = 0.0;
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "+params=FILE is missing");
    if (!$value$plusargs("waves=%s", waves)) $fatal(1, "+waves=DIR is missing");
    channel_p.load_parameters(parameters);
    channel_n.load_parameters(parameters);
  end

  // Each launch sets its pad's bond and names the waveform file before the model starts
  always @(posedge launch_p) begin
    channel_p.set_bond(inductance_p, resistance_p);
    channel_p.set_output($sformatf("%s/measure_%0d.txt", waves, measurements));
    measurements = measurements + 1;
    #1 channel_launch_p = 1'b1;
  end

  always @(posedge launch_n) begin
    channel_n.set_bond(inductance_n, resistance_n);
    channel_n.set_output($sformatf("%s/measure_%0d.txt", waves, measurements));
    measurements = measurements + 1;
    #1 channel_launch_n = 1'b1;
  end

  always @(negedge launch_p) channel_launch_p = 1'b0;
  always @(negedge launch_n) channel_launch_n = 1'b0;

endmodule
