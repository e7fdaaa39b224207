// Real-number model of lo6g: the tank's lower peak f1 against code, supply and temperature, and
// div_clk at f1/16. The parameters of one corner come from the fit of the model bench
// (python -m lo6g.model), in the text format of python/lo6g/fit.py.
`timescale 1ps / 1fs

module lo6g_model (
    input  logic       enable,
    input  logic [5:0] code,
    output logic       div_clk
);

  localparam int CODES = 64;
  localparam real PI = 3.14159265358979323846;
  localparam real VDD_REFERENCE = 1.2;
  localparam real TEMPERATURE_REFERENCE = 27.0;

  // windings and capacitances of the coupled tank
  real lp, ls, km, cp;
  // Cs = cs0 + ki Itail(code) + cbank(code) + kv (vdd - 1.2 V) + kt (T - 27 C)
  real cs0, ki, kv, kt;
  real cbank[CODES];
  real itail[CODES];

  // conditions, and the range that the fit covers
  real vdd, temperature;
  real vdd_low, vdd_high, temperature_low, temperature_high;
  real own_vdd, own_temperature;
  bit  fitted_kv, fitted_kt;

  real startup_ns = 15.0;

  function automatic real secondary(input int unsigned index);
    return cs0 + ki * itail[index] + cbank[index]
           + kv * (vdd - VDD_REFERENCE) + kt * (temperature - TEMPERATURE_REFERENCE);
  endfunction

  // lower root of (1 - km^2) Lp Cp Ls Cs w^4 - (Lp Cp + Ls Cs) w^2 + 1 = 0
  function automatic real frequency(input int unsigned index);
    real primary, total, root, omega2;
    check_conditions();
    primary = lp * cp;
    total = primary + ls * secondary(index);
    root = $sqrt(total * total - 4.0 * (1.0 - km * km) * primary * ls * secondary(index));
    omega2 = 2.0 / (total + root);
    return $sqrt(omega2) / (2.0 * PI);
  endfunction

  // A term that the fit did not determine is folded into cs0 at the fit's own conditions.
  function automatic void check_conditions();
    if (!fitted_kv && (vdd - vdd_low > 1e-6 || vdd_low - vdd > 1e-6))
      $fatal(1, "lo6g_model: fitted at %g V alone, not at %g V", vdd_low, vdd);
    if (!fitted_kt && (temperature - temperature_low > 1e-6 || temperature_low - temperature > 1e-6))
      $fatal(1, "lo6g_model: fitted at %g C alone, not at %g C", temperature_low, temperature);
  endfunction

  // parameter file
  task automatic load(input string path);
    int file, index, fields;
    string line, name;
    real value, second;
    bit [10:0] seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "lo6g_model: can't open %s", path);
    for (int i = 0; i < CODES; i++) begin
      cbank[i] = -1.0;
      itail[i] = -1.0;
    end
    fitted_kv = 0;
    fitted_kt = 0;
    seen = '0;
    own_vdd = -1e9;

    while ($fgets(line, file)) begin
      if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") begin
        // blank or comment line
      end else if (name == "cbank_f" || name == "itail_a") begin
        fields = $sscanf(line, "%s %d %f", name, index, value);
        if (fields != 3 || index < 0 || index >= CODES) $fatal(1, "lo6g_model: %s can't read: %s", path, line);
        if (name == "cbank_f") cbank[index] = value;
        else itail[index] = value;
      end else if (name == "vdd_v" || name == "temperature_c" || name == "conditions") begin
        if ($sscanf(line, "%s %f %f", name, value, second) != 3) $fatal(1, "lo6g_model: %s can't read: %s", path, line);
        if (name == "conditions") begin
          own_vdd = value;
          own_temperature = second;
        end else if (name == "vdd_v") begin
          vdd_low = value;
          vdd_high = second;
          seen[8] = 1;
        end else begin
          temperature_low = value;
          temperature_high = second;
          seen[9] = 1;
        end
      end else if (name == "fitted") begin
        for (int i = 0; i + 2 <= line.len(); i++) begin
          if (line.substr(i, i + 1) == "kv") fitted_kv = 1;
          if (line.substr(i, i + 1) == "kt") fitted_kt = 1;
        end
        seen[10] = 1;
      end else begin
        if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "lo6g_model: %s can't read: %s", path, line);
        if (name == "lp_h") begin lp = value; seen[0] = 1; end
        else if (name == "ls_h") begin ls = value; seen[1] = 1; end
        else if (name == "km") begin km = value; seen[2] = 1; end
        else if (name == "cp_f") begin cp = value; seen[3] = 1; end
        else if (name == "cs0_f") begin cs0 = value; seen[4] = 1; end
        else if (name == "ki_f_per_a") begin ki = value; seen[5] = 1; end
        else if (name == "kv_f_per_v") begin kv = value; seen[6] = 1; end
        else if (name == "kt_f_per_k") begin kt = value; seen[7] = 1; end
        else $fatal(1, "lo6g_model: %s holds an unknown name %s", path, name);
      end
    end
    $fclose(file);

    if (seen != '1) $fatal(1, "lo6g_model: %s lacks a scalar line (found %b)", path, seen);
    for (int i = 0; i < CODES; i++)
      if (cbank[i] <= 0.0 || itail[i] <= 0.0) $fatal(1, "lo6g_model: %s lacks code %0d", path, i);
  endtask

  initial begin
    string path;
    div_clk = 1'b0;
    if (!$value$plusargs("lo6g_parameters=%s", path)) $fatal(1, "lo6g_model: no +lo6g_parameters=FILE");
    load(path);
    // the corner's own conditions, where the file gives them
    vdd = own_vdd > -1e9 ? own_vdd : vdd_low;
    temperature = own_vdd > -1e9 ? own_temperature : temperature_low;
    void'($value$plusargs("lo6g_vdd=%f", vdd));
    void'($value$plusargs("lo6g_temperature=%f", temperature));
    void'($value$plusargs("lo6g_startup_ns=%f", startup_ns));
    check_conditions();
  end

  // div_clk toggles every eight tank periods once the tank has started
  initial begin
    real half_period_ps;
    #0;
    forever begin
      wait (enable === 1'b1);
      #(startup_ns * 1e3);
      while (enable === 1'b1) begin
        half_period_ps = 8.0 / frequency(code) * 1e12;
        if (!(half_period_ps > 0.0)) $fatal(1, "lo6g_model: no oscillation at code %0d", code);
        #(half_period_ps);
        if (enable === 1'b1) div_clk = ~div_clk;
      end
      div_clk = 1'b0;
    end
  end

endmodule
