// fp_loader holds the trim code of the compensation bank. The tester shifts a 3-bit code in on
// sdi, MSB first, while shift is high, reads the shift register's MSB back on sdo, and commits
// it into the shadow register that drives the bank. In sweep mode the bank follows a working code
// that starts at 000 and steps on every rising strobe, and a commit stores whatever code the bank
// shows at that moment. Reset clears everything but the shadow register, which gets the mid-range 100.

`timescale 1ns / 1ps

module fp_loader (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       shift,
    input  logic       commit,
    input  logic       sweep,
    input  logic       strobe,
    output logic       sdo,
    output logic [2:0] code
);

  localparam logic [2:0] RESET_CODE = 3'b100;

  logic [2:0] shift_reg;
  logic [2:0] shadow;
  logic [2:0] working;
  logic       sweeping;
  logic       strobe_last;

  logic sweep_entry;
  logic strobe_rise;

  assign sweep_entry = sweep && !sweeping;
  assign strobe_rise = strobe && !strobe_last;

  // Serial load
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shift_reg <= 3'b000;
    else if (shift) shift_reg <= {shift_reg[1:0], sdi};
  end

  // Sweep state and strobe edge detector
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweeping    <= 1'b0;
      strobe_last <= 1'b0;
    end else begin
      sweeping    <= sweep;
      strobe_last <= strobe;
    end
  end

  // Working code
  // A strobe that rises on the entry edge is not counted, so every sweep starts its
  // measurements at 000.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) working <= 3'b000;
    else if (sweep_entry) working <= 3'b000;
    else if (sweeping && strobe_rise) working <= working + 3'd1;
  end

  // Shadow register
  // In sweep mode a commit takes the working code as the bank shows it before this edge,
  // even when a strobe steps the working code on the same edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) shadow <= RESET_CODE;
    else if (commit) shadow <= sweeping ? working : shift_reg;
  end

  assign sdo  = shift_reg[2];
  assign code = sweeping ? working : shadow;

endmodule
