// fp_pair_loader reset test for Icarus, with every other input unknown during reset

`timescale 1ns / 1ps

module pair_loader_reset;

  localparam time HALF_PERIOD = 10ns;

  logic       clk;
  logic       rst_n;
  logic       sdi;
  logic       shift;
  logic       commit;
  logic       sweep;
  logic       strobe;
  logic       side;
  logic       sdo;
  logic [2:0] code_p;
  logic [2:0] code_n;

  int unknown_outputs = 0;
  int errors = 0;

  fp_pair_loader loader_under_test (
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

  // One tester cycle: inputs set while clk is low, then a full clock period
  task automatic cycle(input logic sdi_in, input logic shift_in, input logic commit_in,
                       input logic sweep_in, input logic strobe_in, input logic side_in);
    {sdi, shift, commit, sweep, strobe, side} = {sdi_in, shift_in, commit_in, sweep_in, strobe_in, side_in};
    #HALF_PERIOD clk = 1'b1;
    #HALF_PERIOD clk = 1'b0;
  endtask

  task automatic idle(input int count);
    repeat (count) cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  task automatic shift_in(input logic [5:0] word);
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      cycle(word[bit_index], 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  task automatic sweep_strobes(input logic side_in, input int strobes);
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, side_in);
    repeat (strobes) begin
      cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b1, side_in);
      cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, side_in);
    end
  endtask

  // The state must be reached, or the reset after it proves nothing
  task automatic expect_state(input string state, input logic sdo_wanted, input logic [2:0] code_p_wanted,
                              input logic [2:0] code_n_wanted);
    if (sdo !== sdo_wanted || code_p !== code_p_wanted || code_n !== code_n_wanted) begin
      $display("ERROR: %s reached sdo %b code_p %b code_n %b, expected sdo %b code_p %b code_n %b", state,
               sdo, code_p, code_n, sdo_wanted, code_p_wanted, code_n_wanted);
      errors++;
    end
  endtask

  task automatic check_outputs(input string state, input string moment, input logic [2:0] code_p_wanted = 3'b100,
                               input logic [2:0] code_n_wanted = 3'b100);
    int unknown;
    unknown = $countbits({sdo, code_p, code_n}, 1'bx, 1'bz);
    unknown_outputs += unknown;
    if (unknown != 0) $display("%s, %s: sdo %b code_p %b code_n %b unknown", state, moment, sdo, code_p, code_n);
    else if (sdo !== 1'b0 || code_p !== code_p_wanted || code_n !== code_n_wanted) begin
      $display("ERROR: %s, %s: sdo %b code_p %b code_n %b, expected sdo 0 code_p %b code_n %b", state, moment,
               sdo, code_p, code_n, code_p_wanted, code_n_wanted);
      errors++;
    end
  endtask

  // Reset with every other input unknown, then release it with the tester idle
  task automatic reset_from(input string state);
    {clk, sdi, shift, commit, sweep, strobe, side} = 'x;
    #1 rst_n = 1'b0;
    #HALF_PERIOD check_outputs(state, "during reset");

    {clk, sdi, shift, commit, sweep, strobe, side} = '0;
    #HALF_PERIOD rst_n = 1'b1;
    #HALF_PERIOD check_outputs(state, "after release");

    idle(2);
    check_outputs(state, "two clocks after release");
    $display("%s: reset", state);
  endtask

  // Released with sweep and strobe held high
  // The first edge after release enters sweep mode on the side given and loads 000. The strobe
  // that is already high there is not counted, and it never rises again.
  task automatic release_in_sweep(input string state, input logic side_in);
    {clk, sdi, shift, commit, sweep, strobe, side} = 'x;
    #1 rst_n = 1'b0;
    #HALF_PERIOD check_outputs(state, "during reset");
    {clk, sdi, shift, commit} = '0;
    {sweep, strobe, side} = {2'b11, side_in};
    #HALF_PERIOD rst_n = 1'b1;
    #HALF_PERIOD check_outputs(state, "after release");
    repeat (2) cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b1, side_in);
    check_outputs(state, "two clocks after release", side_in ? 3'b100 : 3'b000, side_in ? 3'b000 : 3'b100);
    cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
    check_outputs(state, "after leaving sweep");
    $display("%s: reset", state);
  endtask

  initial begin
    // Power-up
    {clk, rst_n, sdi, shift, commit, sweep, strobe, side} = 'x;
    #(4 * HALF_PERIOD);
    reset_from("power-up");

    // Mid-shift, shift still high
    shift_in(6'b110_010);
    cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
    {sdi, shift} = 2'b11;
    expect_state("mid-shift", 1'b1, 3'b100, 3'b100);
    reset_from("mid-shift");

    // Six bits loaded, not committed
    shift_in(6'b101_011);
    idle(1);
    expect_state("codes 101 and 011 loaded", 1'b1, 3'b100, 3'b100);
    reset_from("codes 101 and 011 loaded");

    // Codes committed
    shift_in(6'b011_110);
    cycle(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
    idle(1);
    expect_state("codes 011 and 110 committed", 1'b0, 3'b011, 3'b110);
    reset_from("codes 011 and 110 committed");

    // Sweep of pad_p after five strobes, pad_n committed
    shift_in(6'b000_001);
    cycle(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
    sweep_strobes(1'b0, 5);
    expect_state("sweep of pad_p after five strobes", 1'b0, 3'b101, 3'b001);
    reset_from("sweep of pad_p after five strobes");

    // Sweep of pad_n after three strobes, pad_p trimmed before it
    sweep_strobes(1'b0, 6);
    cycle(1'b0, 1'b0, 1'b1, 1'b1, 1'b0, 1'b0);
    idle(1);
    sweep_strobes(1'b1, 3);
    expect_state("sweep of pad_n after three strobes", 1'b0, 3'b110, 3'b011);
    reset_from("sweep of pad_n after three strobes");

    // Sweep of pad_n with strobe held high and side turned to pad_p
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b1);
    repeat (3) cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0);
    expect_state("sweep of pad_n with strobe held high", 1'b0, 3'b100, 3'b001);
    reset_from("sweep of pad_n with strobe held high");

    release_in_sweep("release in sweep of pad_p", 1'b0);
    release_in_sweep("release in sweep of pad_n", 1'b1);

    $display("unknown_outputs = %0d", unknown_outputs);
    if (errors != 0) $fatal(1, "%0d errors in the reset sequences", errors);
    $finish(0);
  end

endmodule
