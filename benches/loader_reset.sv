// fp_loader reset test for Icarus, with every other input unknown during reset

`timescale 1ns / 1ps

module loader_reset;

  localparam time HALF_PERIOD = 10ns;

  logic       clk;
  logic       rst_n;
  logic       sdi;
  logic       shift;
  logic       commit;
  logic       sweep;
  logic       strobe;
  logic       sdo;
  logic [2:0] code;

  int unknown_outputs = 0;
  int errors = 0;

  fp_loader loader_under_test (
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

  // One tester cycle: inputs set while clk is low, then a full clock period
  task automatic cycle(input logic sdi_in, input logic shift_in, input logic commit_in,
                       input logic sweep_in, input logic strobe_in);
    {sdi, shift, commit, sweep, strobe} = {sdi_in, shift_in, commit_in, sweep_in, strobe_in};
    #HALF_PERIOD clk = 1'b1;
    #HALF_PERIOD clk = 1'b0;
  endtask

  task automatic idle(input int count);
    repeat (count) cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
  endtask

  // The state must be reached, or the reset after it proves nothing
  task automatic expect_state(input string state, input logic sdo_wanted,
                              input logic [2:0] code_wanted);
    if (sdo !== sdo_wanted || code !== code_wanted) begin
      $display("ERROR: %s reached sdo %b code %b, expected sdo %b code %b", state, sdo, code,
               sdo_wanted, code_wanted);
      errors++;
    end
  endtask

  task automatic check_outputs(input string state, input string moment,
                               input logic [2:0] code_wanted = 3'b100);
    int unknown;
    unknown = $countbits({sdo, code}, 1'bx, 1'bz);
    unknown_outputs += unknown;
    if (unknown != 0) $display("%s, %s: sdo %b code %b unknown", state, moment, sdo, code);
    else if (sdo !== 1'b0 || code !== code_wanted) begin
      $display("ERROR: %s, %s: sdo %b code %b, expected sdo 0 code %b", state, moment, sdo,
               code, code_wanted);
      errors++;
    end
  endtask

  // Reset with every other input unknown, then release it with the tester idle
  task automatic reset_from(input string state);
    {clk, sdi, shift, commit, sweep, strobe} = 'x;
    #1 rst_n = 1'b0;
    #HALF_PERIOD check_outputs(state, "during reset");

    {clk, sdi, shift, commit, sweep, strobe} = '0;
    #HALF_PERIOD rst_n = 1'b1;
    #HALF_PERIOD check_outputs(state, "after release");

    idle(2);
    check_outputs(state, "two clocks after release");
  endtask

  initial begin
    // Power-up
    {clk, rst_n, sdi, shift, commit, sweep, strobe} = 'x;
    #(4 * HALF_PERIOD);
    reset_from("power-up");

    // Mid-shift, shift still high
    cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    cycle(1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
    {sdi, shift} = 2'b11;
    expect_state("mid-shift", 1'b1, 3'b100);
    reset_from("mid-shift");

    // Another code committed
    cycle(1'b0, 1'b1, 1'b0, 1'b0, 1'b0);
    cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    cycle(1'b1, 1'b1, 1'b0, 1'b0, 1'b0);
    cycle(1'b0, 1'b0, 1'b1, 1'b0, 1'b0);
    idle(1);
    expect_state("code 011 committed", 1'b0, 3'b011);
    reset_from("code 011 committed");

    // Sweep mode after five strobes
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    repeat (5) begin
      cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b1);
      cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    end
    expect_state("sweep after five strobes", 1'b0, 3'b101);
    reset_from("sweep after five strobes");

    // Sweep mode with strobe held high
    cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b0);
    repeat (3) cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b1);
    expect_state("sweep with strobe held high", 1'b0, 3'b001);
    reset_from("sweep with strobe held high");

    // Released with sweep and strobe held high
    // The first edge after release enters sweep mode and loads 000. The strobe that is already
    // high there is not counted, and it never rises again.
    {clk, sdi, shift, commit, sweep, strobe} = 'x;
    #1 rst_n = 1'b0;
    #HALF_PERIOD check_outputs("release in sweep", "during reset");
    {clk, sdi, shift, commit} = '0;
    {sweep, strobe} = 2'b11;
    #HALF_PERIOD rst_n = 1'b1;
    #HALF_PERIOD check_outputs("release in sweep", "after release");
    repeat (2) cycle(1'b0, 1'b0, 1'b0, 1'b1, 1'b1);
    check_outputs("release in sweep", "two clocks after release", 3'b000);
    cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b0);
    check_outputs("release in sweep", "after leaving sweep");

    $display("unknown_outputs = %0d", unknown_outputs);
    if (errors != 0) $fatal(1, "%0d errors in the reset sequences", errors);
    $finish(0);
  end

endmodule
