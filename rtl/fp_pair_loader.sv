// fp_pair_loader holds the trim codes of a differential pad pair, one fp_loader for each pad. The
// serial load shifts six bits through both, code_p first and MSB first, and a commit outside sweep
// mode copies both shift registers. side, read on the edge where sweep mode begins, names the pad
// that the sweep trims (0 for pad_p), and until the edge where sweep mode ends only that pad's
// loader sees commit and strobe, so the other pad's shadow code stays where it was.

`timescale 1ns / 1ps

module fp_pair_loader (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       shift,
    input  logic       commit,
    input  logic       sweep,
    input  logic       strobe,
    input  logic       side,
    output logic       sdo,
    output logic [2:0] code_p,
    output logic [2:0] code_n
);

  logic sweeping;
  logic side_held;
  logic in_sweep;
  logic swept_n;
  logic reach_p;
  logic reach_n;
  logic chain;

  // Sweep state and the side it trims
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sweeping  <= 1'b0;
      side_held <= 1'b0;
    end else begin
      sweeping <= sweep;
      if (sweep && !sweeping) side_held <= side;
    end
  end

  // From the entry edge (sweep high, not yet sweeping) to the exit edge (sweeping, sweep low)
  assign in_sweep = sweep || sweeping;
  assign swept_n  = sweeping ? side_held : side;
  assign reach_p  = !in_sweep || !swept_n;
  assign reach_n  = !in_sweep || swept_n;

  // One loader for each pad, shift registers in a chain from sdi through pad_n's to pad_p's
  fp_loader loader_n (
      .clk   (clk),
      .rst_n (rst_n),
      .sdi   (sdi),
      .shift (shift),
      .commit(commit && reach_n),
      .sweep (sweep && swept_n),
      .strobe(strobe && reach_n),
      .sdo   (chain),
      .code  (code_n)
  );

  fp_loader loader_p (
      .clk   (clk),
      .rst_n (rst_n),
      .sdi   (chain),
      .shift (shift),
      .commit(commit && reach_p),
      .sweep (sweep && !swept_n),
      .strobe(strobe && reach_p),
      .sdo   (sdo),
      .code  (code_p)
  );

endmodule
