// Self-checking testbench of pa_model: power sweep, two-tone sweep and the measured levels.
module pa_model_tb;

  `include "pa_model_params.svh"

  localparam real PI              = 3.14159265358979323846;
  localparam real R_REF           = 50.0;      // ohm
  localparam real TONE_SPACING    = 10.0e6;    // Hz
  // A product of order m folds onto m - 2 SAMPLES, so none below order 507 lands on IM3 or IM5.
  localparam int  SAMPLES         = 256;       // per beat period
  localparam real INFINITE        = 1.0e30;    // V, larger counts as infinite
  localparam real GAIN_TOLERANCE  = 1.0e-6;    // relative
  localparam real SMALL_AMPLITUDE = 1.0e-9;    // V peak, compression under 1e-8 for P >= 0.5

  real   in_i;
  real   in_q;
  real   out_i;
  real   out_q;
  string outdir;
  int    sweep_file;
  int    twotone_file;
  string levels_path;
  int    levels_file;
  int    steps_file;

  pa_model dut (.in_i(in_i), .in_q(in_q), .out_i(out_i), .out_q(out_q));

  // POWER AND AMPLITUDE ON 50 OHM

  function automatic real amplitude_of(input real power_dbm);
    return $sqrt(2.0 * R_REF * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  function automatic real dbm_of(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * R_REF) / 1.0e-3);
  endfunction

  function automatic real magnitude_of(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  // DRIVE AND CHECK

  task automatic fail(input string reason);
    $fatal(1, "pa_model_tb FAIL: %s", reason);
  endtask

  // Every output is checked before it is used. Deep in saturation |y| equals VSAT to machine
  // precision, so a few ulp above it are allowed.
  task automatic drive(input real i, input real q, input string where);
    in_i = i;
    in_q = q;
    #1;
    if (out_i != out_i || out_q != out_q || out_i > INFINITE || out_i < -INFINITE
        || out_q > INFINITE || out_q < -INFINITE)
      fail($sformatf("non-finite output (%g, %g) V at %s", out_i, out_q, where));
    if (magnitude_of(out_i, out_q) > VSAT * (1.0 + 1.0e-12))
      fail($sformatf("|y| = %.9g V above VSAT = %.9g V at %s", magnitude_of(out_i, out_q),
                     VSAT, where));
  endtask

  function automatic string record_path(input string name);
    return {outdir, "/", name};
  endfunction

  initial begin
    real  pav_dbm;
    real  ptone_dbm;
    real  tone;
    real  theta;
    real  gain;
    real  phase_deg;
    real  last_deg;
    real  turn;
    real  y_i;
    real  y_q;
    int   count;

    if (!$value$plusargs("outdir=%s", outdir)) outdir = ".";

    // ZERO AND SMALL-SIGNAL INPUT

    drive(0.0, 0.0, "zero input");
    if (out_i != 0.0 || out_q != 0.0)
      fail($sformatf("zero input gives (%g, %g) V", out_i, out_q));

    drive(SMALL_AMPLITUDE, 0.0, "the small-signal input");
    gain = magnitude_of(out_i, out_q) / SMALL_AMPLITUDE;
    if (gain > GAIN * (1.0 + GAIN_TOLERANCE) || gain < GAIN * (1.0 - GAIN_TOLERANCE))
      fail($sformatf("small-signal gain %.9g, GAIN is %.9g", gain, GAIN));

    // An input turned by 1 rad must give the same output turned by 1 rad (in_q and out_q
    // are not swapped or mirrored).
    tone = amplitude_of(2.0);
    drive(tone, 0.0, "2 dBm, input phase 0");
    y_i = out_i;
    y_q = out_q;
    drive(tone * $cos(1.0), tone * $sin(1.0), "2 dBm, input phase 1 rad");
    turn = magnitude_of(out_i - (y_i * $cos(1.0) - y_q * $sin(1.0)),
                        out_q - (y_i * $sin(1.0) + y_q * $cos(1.0)));
    if (turn > 1.0e-12 * magnitude_of(y_i, y_q))
      fail($sformatf("output does not follow the input's phase (error %g V)", turn));

    // SINGLE-TONE POWER SWEEP

    sweep_file = $fopen(record_path("pa_model_sweep.txt"), "w");
    if (sweep_file == 0) fail({"cannot write ", record_path("pa_model_sweep.txt")});
    $fwrite(sweep_file, "pav_dbm pout_dbm phase_deg\n");
    last_deg = 0.0;
    for (int step = 0; step <= 180; step++) begin
      pav_dbm = -30.0 + 0.25 * step;
      drive(amplitude_of(pav_dbm), 0.0, $sformatf("pav_dbm = %g", pav_dbm));
      phase_deg = $atan2(out_q, out_i) * 180.0 / PI;
      while (phase_deg - last_deg > 180.0) phase_deg = phase_deg - 360.0;
      while (phase_deg - last_deg < -180.0) phase_deg = phase_deg + 360.0;
      last_deg = phase_deg;
      $fwrite(sweep_file, "%.17g %.17g %.17g\n", pav_dbm, dbm_of(magnitude_of(out_i, out_q)),
              phase_deg);
    end
    $fwrite(sweep_file, "end\n");
    $fclose(sweep_file);

    // TWO-TONE SWEEP

    // x(t) = a (exp(-j pi df t) + exp(j pi df t)) at t = n / (SAMPLES df), over one beat period
    twotone_file = $fopen(record_path("pa_model_twotone.txt"), "w");
    if (twotone_file == 0) fail({"cannot write ", record_path("pa_model_twotone.txt")});
    $fwrite(twotone_file, "twotone df_hz %.17g samples %0d\n", TONE_SPACING, SAMPLES);
    for (int level = 0; level <= 45; level++) begin
      ptone_dbm = -40.0 + level;
      tone = amplitude_of(ptone_dbm);
      $fwrite(twotone_file, "ptone_dbm %.17g\n", ptone_dbm);
      for (int n = 0; n < SAMPLES; n++) begin
        theta = PI * n / SAMPLES;
        drive(tone * ($cos(-theta) + $cos(theta)), tone * ($sin(-theta) + $sin(theta)),
              $sformatf("ptone_dbm = %g, sample %0d", ptone_dbm, n));
        $fwrite(twotone_file, "%.17g %.17g\n", out_i, out_q);
      end
    end
    $fwrite(twotone_file, "end\n");
    $fclose(twotone_file);

    // MEASURED LEVELS

    // The model at each level of a transistor run, read one available power a line.
    if ($value$plusargs("levels=%s", levels_path)) begin
      levels_file = $fopen(levels_path, "r");
      if (levels_file == 0) fail({"cannot read ", levels_path});
      steps_file = $fopen(record_path("pa_model_steps.txt"), "w");
      if (steps_file == 0) fail({"cannot write ", record_path("pa_model_steps.txt")});
      $fwrite(steps_file, "pav_dbm pout_dbm phase_deg\n");
      last_deg = 0.0;
      while ($fscanf(levels_file, "%f", pav_dbm) == 1) begin
        drive(amplitude_of(pav_dbm), 0.0, $sformatf("level pav_dbm = %g", pav_dbm));
        phase_deg = $atan2(out_q, out_i) * 180.0 / PI;
        while (phase_deg - last_deg > 180.0) phase_deg = phase_deg - 360.0;
        while (phase_deg - last_deg < -180.0) phase_deg = phase_deg + 360.0;
        last_deg = phase_deg;
        $fwrite(steps_file, "%.17g %.17g %.17g\n", pav_dbm,
                dbm_of(magnitude_of(out_i, out_q)), phase_deg);
        count++;
      end
      if (!$feof(levels_file)) fail({"unreadable line in ", levels_path});
      if (count == 0) fail({"no levels in ", levels_path});
      $fwrite(steps_file, "end\n");
      $fclose(steps_file);
      $fclose(levels_file);
    end

    $display({"pa_model_tb PASS: GAIN %.6g, VSAT %.6g V, P %.6g, DROOP %.6g, A_DROOP %.6g V, ",
              "PHI_SOFT %.6g rad, A_SOFT %.6g V, PHI_SAT %.6g rad"},
             GAIN, VSAT, P, DROOP, A_DROOP, PHI_SOFT, A_SOFT, PHI_SAT);
  end

endmodule
