// fp_channel_model is the real-number model of the reflection bench: a resistive source with a
// ramp, a lossless line, the bond (L and R in series) and the pad node, where the termination to
// vterm sits beside one shunt branch of series R and voltage-dependent C that stands for pad,
// clamps, bank and receiver. Source and line come from the parameter file with the pad node, as
// the bench read them from its deck. A rising launch takes the code, starts from DC at the
// source's low level and steps 5.3 ns of simulation time at 0.5 ps, then writes v(src), v(in) and
// v(far) as a wrdata file and holds done until launch falls.

`timescale 1ps / 1fs

module fp_channel_model (
    input  logic [2:0] code,
    input  logic       launch,
    output logic       done
);

  import fp_model_text::*;

  localparam real STEP = 0.5e-12;
  localparam int WINDOW_STEPS = 10600;
  localparam int MAX_LINE_STEPS = 8000;
  localparam int CODES = 8;
  localparam int MAX_POINTS = 64;

  // Source and line
  real launch_time;
  real ramp_time;
  real swing;
  real r_source;
  real z_line;
  int  line_steps;

  // Parameters of one corner
  real vterm;
  real r_term;
  int  points;
  real volts[MAX_POINTS];
  real r_series[CODES];
  real cap[CODES][MAX_POINTS];
  real charge[CODES][MAX_POINTS];
  bit  parameters_loaded = 1'b0;

  // Settings of one case
  real   bond_inductance;
  real   bond_resistance;
  bit    bond_set = 1'b0;
  string output_path = "";
  int    decimate = 2;

  // Waves on the line, one slot per step of the 1 ns delay
  real incident[MAX_LINE_STEPS];
  real reflected[MAX_LINE_STEPS];

  // Table region of the last charge solve, from -1 (below the first point) to points - 1 (above the last)
  int region = 0;

  // Configuration

  function automatic real number_in(string path, int line_number, string line, int index);
    string text = word(line, index);
    real value;
    if (!is_number(text)) $fatal(1, "%s line %0d: '%s' is not a number", path, line_number, text);
    value = text.atoreal();
    if (!is_finite(value)) $fatal(1, "%s line %0d: '%s' is out of range", path, line_number, text);
    return value;
  endfunction

  function automatic void expect_words(string path, int line_number, string key, int count, int expected);
    if (count != expected)
      $fatal(1, "%s line %0d: %s has %0d values, expected %0d", path, line_number, key, count - 1, expected - 1);
  endfunction

  // A key with one number, given once
  task automatic single_value(input string path, input int line_number, input string line, input string key,
                              inout bit seen, output real value);
    if (seen) $fatal(1, "%s line %0d: %s given twice", path, line_number, key);
    expect_words(path, line_number, key, word_count(line), 2);
    seen = 1'b1;
    value = number_in(path, line_number, line, 1);
  endtask

  task automatic load_parameters(input string path);
    int    file;
    int    line_number = 0;
    int    count;
    int    next_code = 0;
    string line;
    string key;
    string field;
    bit    has_vterm = 1'b0;
    bit    has_r_term = 1'b0;
    bit    has_points = 1'b0;
    bit    has_volts = 1'b0;
    bit    has_launch = 1'b0;
    bit    has_ramp = 1'b0;
    bit    has_swing = 1'b0;
    bit    has_r_source = 1'b0;
    bit    has_z_line = 1'b0;
    bit    has_line_delay = 1'b0;
    real   line_delay;
    real   value;

    parameters_loaded = 1'b0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "%s: cannot open the parameter file", path);

    while ($fgets(line, file) != 0) begin
      line_number++;
      count = word_count(line);
      key = word(line, 0);

      if (count == 0) begin
        // blank line
      end else if (key == "vterm") begin
        if (has_vterm) $fatal(1, "%s line %0d: vterm given twice", path, line_number);
        expect_words(path, line_number, key, count, 2);
        vterm = number_in(path, line_number, line, 1);
        has_vterm = 1'b1;

      end else if (key == "r_term") begin
        if (has_r_term) $fatal(1, "%s line %0d: r_term given twice", path, line_number);
        expect_words(path, line_number, key, count, 2);
        r_term = number_in(path, line_number, line, 1);
        if (r_term <= 0.0) $fatal(1, "%s line %0d: r_term must be positive", path, line_number);
        has_r_term = 1'b1;

      end else if (key == "points") begin
        if (has_points) $fatal(1, "%s line %0d: points given twice", path, line_number);
        expect_words(path, line_number, key, count, 2);
        field = word(line, 1);
        if (!is_count(field) || field.atoi() < 1 || field.atoi() > MAX_POINTS)
          $fatal(1, "%s line %0d: points must be a whole number from 1 to %0d", path, line_number, MAX_POINTS);
        points = field.atoi();
        has_points = 1'b1;

      end else if (key == "volts") begin
        if (has_volts) $fatal(1, "%s line %0d: volts given twice", path, line_number);
        if (!has_points) $fatal(1, "%s line %0d: volts before points", path, line_number);
        expect_words(path, line_number, key, count, points + 1);
        for (int j = 0; j < points; j++) begin
          volts[j] = number_in(path, line_number, line, j + 1);
          if (j > 0 && volts[j] <= volts[j-1]) $fatal(1, "%s line %0d: volts must rise", path, line_number);
        end
        has_volts = 1'b1;

      end else if (key == "launch") begin
        single_value(path, line_number, line, key, has_launch, launch_time);
        if (launch_time < 0.0) $fatal(1, "%s line %0d: launch must not be negative", path, line_number);
      end else if (key == "ramp") begin
        single_value(path, line_number, line, key, has_ramp, ramp_time);
        if (ramp_time <= 0.0) $fatal(1, "%s line %0d: ramp must be positive", path, line_number);
      end else if (key == "swing") begin
        single_value(path, line_number, line, key, has_swing, swing);
      end else if (key == "r_source") begin
        single_value(path, line_number, line, key, has_r_source, r_source);
        if (r_source <= 0.0) $fatal(1, "%s line %0d: r_source must be positive", path, line_number);
      end else if (key == "z_line") begin
        single_value(path, line_number, line, key, has_z_line, z_line);
        if (z_line <= 0.0) $fatal(1, "%s line %0d: z_line must be positive", path, line_number);

      // The line is a ring of waves one step apart, so its delay must be a whole number of steps
      end else if (key == "line_delay") begin
        single_value(path, line_number, line, key, has_line_delay, line_delay);
        line_steps = $rtoi(line_delay / STEP + 0.5);
        if (line_steps < 1 || line_steps > MAX_LINE_STEPS || (line_steps * STEP - line_delay) * (line_steps * STEP - line_delay) > 1e-6 * STEP * STEP)
          $fatal(1, "%s line %0d: line_delay must be a whole number of %g s steps, up to %0d", path, line_number,
                 STEP, MAX_LINE_STEPS);

      end else if (key == "code") begin
        if (!has_points) $fatal(1, "%s line %0d: code before points", path, line_number);
        if (next_code >= CODES) $fatal(1, "%s line %0d: more than %0d code lines", path, line_number, CODES);
        field = word(line, 1);
        if (!is_count(field) || field.atoi() != next_code)
          $fatal(1, "%s line %0d: expected the line of code %0d", path, line_number, next_code);
        expect_words(path, line_number, key, count, points + 3);
        r_series[next_code] = number_in(path, line_number, line, 2);
        if (r_series[next_code] <= 0.0)
          $fatal(1, "%s line %0d: the series resistance must be positive", path, line_number);
        for (int j = 0; j < points; j++) begin
          value = number_in(path, line_number, line, j + 3);
          if (value <= 0.0) $fatal(1, "%s line %0d: capacitances must be positive", path, line_number);
          cap[next_code][j] = value;
        end
        next_code++;

      end else begin
        $fatal(1, "%s line %0d: unknown key '%s'", path, line_number, key);
      end
    end
    $fclose(file);

    if (!has_vterm) $fatal(1, "%s: vterm is missing", path);
    if (!has_r_term) $fatal(1, "%s: r_term is missing", path);
    if (!has_points) $fatal(1, "%s: points is missing", path);
    if (!has_volts) $fatal(1, "%s: volts is missing", path);
    if (!has_launch) $fatal(1, "%s: launch is missing", path);
    if (!has_ramp) $fatal(1, "%s: ramp is missing", path);
    if (!has_swing) $fatal(1, "%s: swing is missing", path);
    if (!has_r_source) $fatal(1, "%s: r_source is missing", path);
    if (!has_z_line) $fatal(1, "%s: z_line is missing", path);
    if (!has_line_delay) $fatal(1, "%s: line_delay is missing", path);
    if (next_code != CODES) $fatal(1, "%s: %0d code lines, expected %0d", path, next_code, CODES);

    // Charge at each table point, from 0 at the first (exact for a linear C between points)
    for (int k = 0; k < CODES; k++) begin
      charge[k][0] = 0.0;
      for (int j = 1; j < points; j++)
        charge[k][j] = charge[k][j-1] + 0.5 * (cap[k][j-1] + cap[k][j]) * (volts[j] - volts[j-1]);
    end
    parameters_loaded = 1'b1;
  endtask

  task automatic set_bond(input real inductance, input real resistance);
    if (!is_finite(inductance) || inductance <= 0.0) $fatal(1, "bond inductance %g H must be positive", inductance);
    if (!is_finite(resistance) || resistance < 0.0) $fatal(1, "bond resistance %g ohm must not be negative", resistance);
    bond_inductance = inductance;
    bond_resistance = resistance;
    bond_set = 1'b1;
  endtask

  task automatic set_output(input string path);
    output_path = path;
  endtask

  // Shunt capacitor

  // The table is read at the capacitor's own voltage, not at the pad. The two are equal at DC,
  // where the table was measured, and only then is the charge a function of one state.
  function automatic real charge_at(logic [2:0] which, real voltage);
    int  j = 0;
    real x;
    if (voltage <= volts[0]) return cap[which][0] * (voltage - volts[0]);
    if (voltage >= volts[points-1])
      return charge[which][points-1] + cap[which][points-1] * (voltage - volts[points-1]);
    while (voltage > volts[j+1]) j++;
    x = voltage - volts[j];
    return charge[which][j] + cap[which][j] * x
         + 0.5 * (cap[which][j+1] - cap[which][j]) / (volts[j+1] - volts[j]) * x * x;
  endfunction

  // Q(v) + c_drive v - target at table point j, which rises with j
  function automatic real balance_at(logic [2:0] which, logic [5:0] j, real c_drive, real target);
    return charge[which][j] + c_drive * volts[j] - target;
  endfunction

  // Capacitor voltage at which Q(v) + c_drive v equals target. The left side rises with v, so
  // exactly one table region holds the root, and Q is at most quadratic there, so the root is
  // exact and needs no iteration.
  function automatic real solve_charge(logic [2:0] which, real c_drive, real target);
    real lower;
    real slope;
    real linear;
    real discriminant;
    if (region > points - 1) region = points - 1;
    while (region >= 0 && balance_at(which, 6'(region), c_drive, target) > 0.0) region--;
    while (region < points - 1 && balance_at(which, 6'(region + 1), c_drive, target) <= 0.0) region++;

    if (region < 0) return volts[0] - balance_at(which, 0, c_drive, target) / (cap[which][0] + c_drive);
    lower = balance_at(which, 6'(region), c_drive, target);
    if (region == points - 1) return volts[region] - lower / (cap[which][region] + c_drive);

    // slope/2 x^2 + linear x + lower = 0, in the form that stays exact as slope goes to 0
    slope = (cap[which][region+1] - cap[which][region]) / (volts[region+1] - volts[region]);
    linear = cap[which][region] + c_drive;
    discriminant = linear * linear - 2.0 * slope * lower;
    if (discriminant < 0.0) discriminant = 0.0;
    return volts[region] - 2.0 * lower / (linear + $sqrt(discriminant));
  endfunction

  // Source

  // Open-circuit voltage, a ramp centred on vterm
  function automatic real source_voltage(int step_index);
    real time_s = real'(step_index) * STEP;
    if (time_s <= launch_time) return vterm - 0.5 * swing;
    if (time_s >= launch_time + ramp_time) return vterm + 0.5 * swing;
    return vterm - 0.5 * swing + swing * (time_s - launch_time) / ramp_time;
  endfunction

  // One window

  // Each step replaces the inductor by its trapezoidal companion (conductance h/2L and a current
  // from the last step), which turns line and bond into a Norton source at the pad, and then
  // everything but the capacitor into a Norton source (i_drive, g_drive) at the capacitor. The
  // capacitor's trapezoidal charge balance Q(v') + h/2 g_drive v' = Q(v) + h/2 (i + i_drive') is
  // solved exactly in its table region, so the charge is conserved and C(v) lags by no step.
  task automatic run_window(input logic [2:0] which);
    int          file;
    logic [12:0] slot;
    real         source;
    real         source_share;
    real         source_reflection;
    real         incident_in;
    real         incident_far;
    real         reflected_in;
    real         line_in;
    real         far_voltage;
    real         bond_current;
    real         inductor_voltage;
    real         pad_voltage;
    real         shunt_voltage;
    real         shunt_current;
    real         shunt_charge;
    real         inductor_conductance;
    real         line_norton_current;
    real         line_norton_conductance;
    real         term_conductance;
    real         series_conductance;
    real         pad_conductance;
    real         drive_current;
    real         drive_conductance;
    real         drive_capacitance;
    real         target;

    if (!parameters_loaded) $fatal(1, "launch before a parameter file is loaded");
    if (!bond_set) $fatal(1, "launch before the bond is set");
    if (output_path == "") $fatal(1, "launch before the output file is set");
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "%s: cannot open the waveform file", output_path);
    $fwrite(file, "time v(src) v(in) v(far)\n");

    // DC state at the source's low level, with the line's voltage split into its two waves
    source = source_voltage(0);
    bond_current = (source - vterm) / (r_source + bond_resistance + r_term);
    pad_voltage = vterm + r_term * bond_current;
    far_voltage = source - r_source * bond_current;
    inductor_voltage = 0.0;
    shunt_voltage = pad_voltage;
    shunt_current = 0.0;
    shunt_charge = charge_at(which, shunt_voltage);
    region = 0;
    for (int i = 0; i < line_steps; i++) begin
      incident[i] = 0.5 * (far_voltage + z_line * bond_current);
      reflected[i] = 0.5 * (far_voltage - z_line * bond_current);
    end

    // Source end of the line
    source_share = z_line / (r_source + z_line);
    source_reflection = (r_source - z_line) / (r_source + z_line);

    // Companion conductances
    inductor_conductance = STEP / (2.0 * bond_inductance);
    line_norton_conductance = inductor_conductance / (1.0 + inductor_conductance * (z_line + bond_resistance));
    term_conductance = 1.0 / r_term;
    series_conductance = 1.0 / r_series[which];
    pad_conductance = line_norton_conductance + term_conductance + series_conductance;
    drive_conductance = series_conductance * (line_norton_conductance + term_conductance) / pad_conductance;
    drive_capacitance = 0.5 * STEP * drive_conductance;

    for (int n = 0; n <= WINDOW_STEPS; n++) begin
      slot = 13'(n % line_steps);

      // The source launches its share of the open-circuit voltage and reflects what comes back
      source = source_voltage(n);
      incident_far = incident[slot];
      reflected_in = reflected[slot];
      incident_in = source_share * source + source_reflection * reflected_in;

      if (n > 0) begin
        // Line end (2 incident_far behind z_line) and bond at the pad
        line_norton_current = (bond_current + inductor_conductance * (inductor_voltage + 2.0 * incident_far))
                            / (1.0 + inductor_conductance * (z_line + bond_resistance));

        // Shunt capacitor
        drive_current = series_conductance * (line_norton_current + term_conductance * vterm) / pad_conductance;
        target = shunt_charge + 0.5 * STEP * (shunt_current + drive_current);
        shunt_voltage = solve_charge(which, drive_capacitance, target);
        shunt_charge = target - drive_capacitance * shunt_voltage;
        shunt_current = drive_current - drive_conductance * shunt_voltage;

        // Pad, bond and far end
        pad_voltage = (line_norton_current + term_conductance * vterm + series_conductance * shunt_voltage)
                    / pad_conductance;
        bond_current = line_norton_current - line_norton_conductance * pad_voltage;
        far_voltage = 2.0 * incident_far - z_line * bond_current;
        inductor_voltage = far_voltage - bond_resistance * bond_current - pad_voltage;
      end

      // Waves leaving both ends
      line_in = incident_in + reflected_in;
      incident[slot] = incident_in;
      reflected[slot] = far_voltage - incident_far;

      if (n % decimate == 0 || n == WINDOW_STEPS)
        $fwrite(file, "%.12e %.12e %.12e %.12e\n", real'(n) * STEP, source, line_in, far_voltage);
      if (n < WINDOW_STEPS) #0.5;
    end
    $fclose(file);
  endtask

  initial begin
    string text;
    done = 1'b0;
    if ($value$plusargs("decimate=%s", text)) begin
      if (!is_count(text) || text.atoi() < 1) $fatal(1, "+decimate=%s must be a whole number of 1 or more", text);
      decimate = text.atoi();
    end

    forever begin
      @(posedge launch);
      run_window(code);
      done = 1'b1;
      wait (launch == 1'b0);
      done = 1'b0;
    end
  end

endmodule
