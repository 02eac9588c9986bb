// Model harness: every case of +cases=FILE through fp_channel_model, one waveform each in +out=DIR

`timescale 1ps / 1fs

module fp_model_bench;

  import fp_model_text::*;

  localparam realtime WINDOW = 5300.0;
  localparam int CODES = 8;

  logic [2:0] code;
  logic       launch;
  logic       done;

  fp_channel_model model (
      .code  (code),
      .launch(launch),
      .done  (done)
  );

  // A case name becomes a file name, so it keeps to letters, digits, '_', '-' and '.'
  function automatic bit is_case_name(string text);
    byte character;
    if (text.len() == 0 || text[0] == ".") return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      character = text[i];
      if (!(is_digit(character) || (character >= "a" && character <= "z") || (character >= "A" && character <= "Z")
            || character == "_" || character == "-" || character == "."))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  // One case line: name, code, inductance in H and resistance in ohm
  task automatic run_case(input string line, input string case_path, input int line_number, input string out_dir);
    string   name;
    string   field;
    int      number;
    real     inductance;
    real     resistance;
    realtime started;

    if (word_count(line) != 4)
      $fatal(1, "%s line %0d: expected a name, a code, an inductance and a resistance", case_path, line_number);
    name = word(line, 0);
    if (!is_case_name(name)) $fatal(1, "%s line %0d: '%s' is not a usable case name", case_path, line_number, name);
    field = word(line, 1);
    number = field.atoi();
    if (!is_count(field) || number >= CODES)
      $fatal(1, "%s line %0d: code '%s' is not 0 to 7", case_path, line_number, field);
    field = word(line, 2);
    if (!is_number(field)) $fatal(1, "%s line %0d: inductance '%s' is not a number", case_path, line_number, field);
    inductance = field.atoreal();
    field = word(line, 3);
    if (!is_number(field)) $fatal(1, "%s line %0d: resistance '%s' is not a number", case_path, line_number, field);
    resistance = field.atoreal();

    model.set_bond(inductance, resistance);
    model.set_output({out_dir, "/", name, ".txt"});

    // One window, which must take exactly its own length of simulation time
    #1;
    code = 3'(number);
    launch = 1'b1;
    started = $realtime;
    wait (done == 1'b1);
    if ($realtime - started != WINDOW)
      $fatal(1, "case %s took %0t of simulation time instead of %0t", name, $realtime - started, WINDOW);
    launch = 1'b0;
    wait (done == 1'b0);
  endtask

  // The case loop must not use continue. After a delay in the loop, Verilator 5.046 then loses
  // every change that the loop made to the block's variables (the count read 0 at the end).
  initial begin
    string parameter_path;
    string case_path;
    string out_dir;
    string line;
    int    file;
    int    line_number;
    int    cases;

    code = 3'b000;
    launch = 1'b0;
    line_number = 0;
    cases = 0;
    if (!$value$plusargs("params=%s", parameter_path)) $fatal(1, "+params=FILE is missing");
    if (!$value$plusargs("cases=%s", case_path)) $fatal(1, "+cases=FILE is missing");
    if (!$value$plusargs("out=%s", out_dir)) $fatal(1, "+out=DIR is missing");
    model.load_parameters(parameter_path);

    file = $fopen(case_path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the case list", case_path);
    while ($fgets(line, file) != 0) begin
      line_number++;
      if (word_count(line) > 0) begin
        run_case(line, case_path, line_number, out_dir);
        cases++;
      end
    end
    $fclose(file);

    if (cases == 0) $fatal(1, "%s: no cases", case_path);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
