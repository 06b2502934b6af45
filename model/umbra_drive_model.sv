`timescale 1ns / 1ps

// PARAMS is untyped, because Icarus does not bind a string-typed parameter that a
// parent passes down
module umbra_drive_model #(
  parameter      PARAMS  = "",
  parameter real STEP_NS = 1.0
) (
  input  real  vdd,
  input  real  vref,
  input  real  vmid,
  input  real  inp,
  input  real  inn,
  input  logic ldo_en,
  input  logic core_en,
  input  logic clamp,
  output real  outp,
  output real  outn,
  output real  vdda
);

  localparam real PI = 3.14159265358979;
  localparam int COUNT = 19;
  localparam int AMPLIFIER = 0;
  localparam int RIPPLE = 1;

  // parameters, in the order of the file
  string names[COUNT] = '{
    "vdd_nominal", "vref_nominal", "vdda_active", "vdda_sleep",
    "ldo_delay_ns", "ldo_tau_ns", "drain_tau_ns",
    "gain", "pole_hz", "damping", "zero_hz",
    "ldo_gain", "ldo_pole_hz", "ldo_damping", "ldo_zero_hz", "ldo_zero2_hz",
    "rail_cm_gain", "rail_dm_gain", "out_cm_offset"
  };
  real values[COUNT];

  real vdd_nominal, vref_nominal, vdda_active, vdda_sleep;
  real ldo_delay_ns, ldo_tau_ns, drain_tau_ns;
  real gain, pole_hz, damping, zero_hz;
  real ldo_gain, ldo_pole_hz, ldo_damping, ldo_zero_hz, ldo_zero2_hz;
  real rail_cm_gain, rail_dm_gain, out_cm_offset;

  // two sections, y[n] a0 = b0 x[n] + b1 x[n-1] + b2 x[n-2] - a1 y[n-1] - a2 y[n-2]
  real b0[2], b1[2], b2[2], a0[2], a1[2], a2[2];
  real x1[2], x2[2], y1[2], y2[2];

  real rail;
  real rail_ripple;
  real differential;
  real ldo_on_since;

  // parameter file: "name value" lines, # starts a comment line
  task automatic read_params();
    int file;
    int line_number;
    int fields;
    int index;
    bit seen[COUNT];
    string line;
    string name;
    string text;
    string rest;
    real value;

    if (PARAMS == "") $fatal(1, "umbra_drive_model: no parameter file given");
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "umbra_drive_model: cannot open %s", PARAMS);
    foreach (seen[i]) seen[i] = 1'b0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      name = "";
      fields = $sscanf(line, "%s %s %s", name, text, rest);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2 || $sscanf(text, "%f%s", value, rest) != 1)
        $fatal(1, "umbra_drive_model: %s line %0d is not 'name value'", PARAMS, line_number);
      index = -1;
      foreach (names[i]) if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "umbra_drive_model: %s line %0d: unknown parameter %s", PARAMS, line_number, name);
      if (seen[index]) $fatal(1, "umbra_drive_model: %s line %0d: %s given twice", PARAMS, line_number, name);
      seen[index] = 1'b1;
      values[index] = value;
    end
    $fclose(file);
    foreach (seen[i])
      if (!seen[i]) $fatal(1, "umbra_drive_model: %s gives no %s", PARAMS, names[i]);

    vdd_nominal   = values[0];
    vref_nominal  = values[1];
    vdda_active   = values[2];
    vdda_sleep    = values[3];
    ldo_delay_ns  = values[4];
    ldo_tau_ns    = values[5];
    drain_tau_ns  = values[6];
    gain          = values[7];
    pole_hz       = values[8];
    damping       = values[9];
    zero_hz       = values[10];
    ldo_gain      = values[11];
    ldo_pole_hz   = values[12];
    ldo_damping   = values[13];
    ldo_zero_hz   = values[14];
    ldo_zero2_hz  = values[15];
    rail_cm_gain  = values[16];
    rail_dm_gain  = values[17];
    out_cm_offset = values[18];

    if (!(gain > 0 && pole_hz > 0 && damping > 0 && zero_hz != 0 && ldo_pole_hz > 0 && ldo_damping > 0 &&
          ldo_zero_hz != 0 && ldo_zero2_hz != 0 && ldo_tau_ns > 0 && drain_tau_ns > 0 && ldo_delay_ns >= 0 &&
          vref_nominal > 0 && vdda_active > vdda_sleep))
      $fatal(1, "umbra_drive_model: %s holds a parameter out of its range", PARAMS);
  endtask

  // bilinear transform of (n0 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2)
  task automatic bilinear(input int section, input real n0, input real n1, input real n2, input real d1,
                          input real d2);
    real c;
    c = 2.0 / (STEP_NS * 1e-9);
    b0[section] = n0 + n1 * c + n2 * c * c;
    b1[section] = 2.0 * (n0 - n2 * c * c);
    b2[section] = n0 - n1 * c + n2 * c * c;
    a0[section] = 1.0 + d1 * c + d2 * c * c;
    a1[section] = 2.0 * (1.0 - d2 * c * c);
    a2[section] = 1.0 - d1 * c + d2 * c * c;
    clear(section);
  endtask

  task automatic clear(input int section);
    x1[section] = 0.0;
    x2[section] = 0.0;
    y1[section] = 0.0;
    y2[section] = 0.0;
  endtask

  function automatic real advance(input int section, input real x);
    real y;
    y = (b0[section] * x + b1[section] * x1[section] + b2[section] * x2[section]
         - a1[section] * y1[section] - a2[section] * y2[section]) / a0[section];
    x2[section] = x1[section];
    x1[section] = x;
    y2[section] = y1[section];
    y1[section] = y;
    return y;
  endfunction

  initial begin
    real wz, wn, wz1, wz2, wnl;

    read_params();

    // G (1 + s/wz) / (1 + 2 zeta s/wn + s^2/wn^2)
    wz = 2.0 * PI * zero_hz;
    wn = 2.0 * PI * pole_hz;
    bilinear(AMPLIFIER, gain, gain / wz, 0.0, 2.0 * damping / wn, 1.0 / (wn * wn));

    // L (1 + s/wz1)(1 + s/wz2) / (1 + 2 zetaL s/wnL + s^2/wnL^2)
    wz1 = 2.0 * PI * ldo_zero_hz;
    wz2 = 2.0 * PI * ldo_zero2_hz;
    wnl = 2.0 * PI * ldo_pole_hz;
    bilinear(RIPPLE, ldo_gain, ldo_gain * (1.0 / wz1 + 1.0 / wz2), ldo_gain / (wz1 * wz2), 2.0 * ldo_damping / wnl,
             1.0 / (wnl * wnl));

    rail = vdda_sleep;
    rail_ripple = 0.0;
    differential = 0.0;
    ldo_on_since = -1.0;
    forever #(STEP_NS) update();
  end

  task automatic update();
    real target;
    real headroom;

    // rail start: held for the LDO's delay, then a first-order rise to the
    // regulated level, which follows vref
    target = vdda_active * vref / vref_nominal;
    if (ldo_en === 1'b1) begin
      if (ldo_on_since < 0) ldo_on_since = $realtime;
      if ($realtime - ldo_on_since >= ldo_delay_ns)
        rail = rail + (target - rail) * (1.0 - $exp(-STEP_NS / ldo_tau_ns));
    end else begin
      ldo_on_since = -1.0;
      // With the footer open the rail's charge can leave only through the clamps
      // into vmid, which the model leaves out, so the rail holds.
      if (core_en === 1'b1)
        rail = rail + (vdda_sleep - rail) * (1.0 - $exp(-STEP_NS / drain_tau_ns));
    end

    // supply ripple through the regulating LDO
    rail_ripple = advance(RIPPLE, vdd - vdd_nominal);
    if (ldo_en !== 1'b1) rail_ripple = 0.0;
    vdda = rail + rail_ripple;

    // closed loop, started from rest when the clamps open, its gain scaled by the
    // rail's rise so that clamps opened on a rail that has not started give nothing
    if (clamp !== 1'b0 || core_en !== 1'b1) begin
      clear(AMPLIFIER);
      differential = 0.0;
      outp = vmid;
      outn = vmid;
    end else begin
      headroom = (rail - vdda_sleep) / (target - vdda_sleep);
      headroom = headroom < 0.0 ? 0.0 : (headroom > 1.0 ? 1.0 : headroom);
      differential = advance(AMPLIFIER, headroom * (inp - inn)) + rail_dm_gain * rail_ripple;
      outp = vmid + out_cm_offset + rail_cm_gain * rail_ripple + differential / 2.0;
      outn = vmid + out_cm_offset + rail_cm_gain * rail_ripple - differential / 2.0;
    end
  endtask

endmodule
