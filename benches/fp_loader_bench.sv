// fp_loader driving the bank of the channel model, for the cocotb testbench in loader_tester.py

`timescale 1ps / 1fs

module fp_loader_bench;

  // Tester side
  logic clk;
  logic rst_n;
  logic sdi;
  logic shift;
  logic commit;
  logic sweep;
  logic strobe;
  logic sdo;
  logic [2:0] code;

  // Measurement side
  logic launch;
  logic done;
  logic channel_launch;
  real  inductance;
  real  resistance;
  int   measurements;
  string waves;

  fp_loader loader (
      .clk   (clk),
      .rst_n (rst_n),
      .sdi   (sdi),
      .shift (shift),
      .commit(commit),
      .sweep (sweep),
      .strobe(strobe),
      .sdo   (sdo),
      .code  (code)
  );

  fp_channel_model channel (
      .code  (code),
      .launch(channel_launch),
      .done  (done)
  );

  initial begin
    string parameters;
    channel_launch = 1'b0;
    measurements = 0;
    inductance = 0.0;
    resistance = 0.0;
    if (!$value$plusargs("params=%s", parameters)) $fatal(1, "+params=FILE is missing");
    if (!$value$plusargs("waves=%s", waves)) $fatal(1, "+waves=DIR is missing");
    channel.load_parameters(parameters);
  end

  // Each launch sets the bond and names its waveform file before the model starts
  always @(posedge launch) begin
    channel.set_bond(inductance, resistance);
    channel.set_output($sformatf("%s/measure_%0d.txt", waves, measurements));
    measurements = measurements + 1;
    #1 channel_launch = 1'b1;
  end

  always @(negedge launch) channel_launch = 1'b0;

endmodule
