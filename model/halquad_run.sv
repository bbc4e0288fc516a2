// ---------------------------------------------------------------------------
// halquad_run.sv    state sweep, cross map and array from the model
// ---------------------------------------------------------------------------
// +params=FILE names the parameter file and +out=FILE the result file.
// Every number is written with four decimals, so that the runs of both
// simulators can be compared as text.

module halquad_run;

  localparam int  STATES   = 32;
  localparam int  ELEMENTS = 4;
  localparam real STEP     = 11.25;
  localparam real PI       = 3.14159265358979;
  localparam real SCAN     = 0.01;
  localparam real FLOOR_DB = -99.0;

  halquad model ();

  integer out;
  reg [8*256-1:0] params_path, out_path;

  // -------------------------------------------------------------------------
  // Helpers
  // -------------------------------------------------------------------------

  function automatic real wrap(input real degrees);
    real wrapped;
    wrapped = degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
    return wrapped;
  endfunction

  function automatic real phase(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  // Levels under the floor are rounding residue, whose digits differ
  // between the two simulators, so they print as the floor.
  function automatic real level(input real re, input real im);
    real magnitude, db;
    magnitude = $sqrt(re * re + im * im);
    if (magnitude <= 0.0) return FLOOR_DB;
    db = 20.0 * $log10(magnitude);
    return db > FLOOR_DB ? db : FLOOR_DB;
  endfunction

  // -------------------------------------------------------------------------
  // State sweep figures
  // -------------------------------------------------------------------------
  // Phase error of each state against the staircase, centred by the
  // circular mean and then by the linear mean, as the transistor benches
  // reduce their sweeps.

  real sweep_re [STATES];
  real sweep_im [STATES];

  // Icarus can crash on an array element as a task's output, so every
  // model result comes back through scalars first.
  task automatic fill_sweep(input int band, input int beam);
    real re, im;
    for (int s = 0; s < STATES; s++) begin
      model.beam_gain(band, beam, s, s, re, im);
      sweep_re[s] = re;
      sweep_im[s] = im;
    end
  endtask

  task automatic phase_offset(output real offset);
    real sum_sin, sum_cos, centre, residual, total;
    sum_sin = 0.0;
    sum_cos = 0.0;
    for (int s = 0; s < STATES; s++) begin
      residual = phase(sweep_re[s], sweep_im[s]) - s * STEP;
      sum_sin += $sin(residual * PI / 180.0);
      sum_cos += $cos(residual * PI / 180.0);
    end
    centre = $atan2(sum_sin, sum_cos) * 180.0 / PI;
    total = 0.0;
    for (int s = 0; s < STATES; s++)
      total += wrap(phase(sweep_re[s], sweep_im[s]) - s * STEP - centre);
    offset = centre + total / STATES;
  endtask

  task automatic sweep_figures(input int band, input int beam);
    real offset, error, phase_sum, gain_sum, gain_square, mean_db, step, step_worst, db;
    string tag;
    tag = $sformatf("%0d_%s", band == 0 ? 28 : 39, beam == 0 ? "a" : "b");
    fill_sweep(band, beam);
    phase_offset(offset);

    phase_sum = 0.0;
    gain_sum = 0.0;
    step_worst = 0.0;
    for (int s = 0; s < STATES; s++) begin
      error = wrap(phase(sweep_re[s], sweep_im[s]) - s * STEP - offset);
      phase_sum += error * error;
      gain_sum += level(sweep_re[s], sweep_im[s]);
      step = wrap(phase(sweep_re[(s + 1) % STATES], sweep_im[(s + 1) % STATES])
                  - phase(sweep_re[s], sweep_im[s]));
      if ((step - STEP < 0 ? STEP - step : step - STEP) > step_worst)
        step_worst = step - STEP < 0 ? STEP - step : step - STEP;
    end
    mean_db = gain_sum / STATES;
    gain_square = 0.0;
    for (int s = 0; s < STATES; s++) begin
      db = level(sweep_re[s], sweep_im[s]) - mean_db;
      gain_square += db * db;
    end

    $fwrite(out, "figure phase_rms_%0s_deg %.4f\n", tag, $sqrt(phase_sum / STATES));
    $fwrite(out, "figure gain_rms_%0s_db %.4f\n", tag, $sqrt(gain_square / STATES));
    $fwrite(out, "figure gain_mean_%0s_db %.4f\n", tag, mean_db);
    $fwrite(out, "figure step_error_max_%0s_deg %.4f\n", tag, step_worst);
    for (int s = 0; s < STATES; s++)
      $fwrite(out, "state %0d %0s %0d %.4f %.4f\n", band == 0 ? 28 : 39, beam == 0 ? "a" : "b", s,
              level(sweep_re[s], sweep_im[s]), phase(sweep_re[s], sweep_im[s]));
  endtask

  // -------------------------------------------------------------------------
  // Cross-state map of beam A
  // -------------------------------------------------------------------------
  // Errors against beam A's own sweep (beam B at the same state): the
  // staircase offset and the mean level of that sweep are the reference.

  task automatic cross_map(input int band);
    real offset, mean_db, re, im, error, gain_error, low, high, worst_phase, worst_gain;
    real phase_pp, gain_pp, reference;
    int  tag;
    tag = band == 0 ? 28 : 39;
    fill_sweep(band, 0);
    phase_offset(offset);
    mean_db = 0.0;
    for (int s = 0; s < STATES; s++)
      mean_db += level(sweep_re[s], sweep_im[s]) / STATES;

    worst_phase = 0.0;
    worst_gain = 0.0;
    phase_pp = 0.0;
    gain_pp = 0.0;
    for (int a = 0; a < STATES; a++) begin
      reference = wrap(phase(sweep_re[a], sweep_im[a]) - a * STEP - offset);
      low = 1e9;
      high = -1e9;
      for (int b = 0; b < STATES; b++) begin
        model.beam_gain(band, 0, a, b, re, im);
        error = wrap(phase(re, im) - a * STEP - offset);
        gain_error = level(re, im) - mean_db;
        $fwrite(out, "map %0d %0d %0d %.4f %.4f\n", tag, a, b, error, gain_error);
        if ((error < 0 ? -error : error) > worst_phase) worst_phase = error < 0 ? -error : error;
        if ((gain_error < 0 ? -gain_error : gain_error) > worst_gain)
          worst_gain = gain_error < 0 ? -gain_error : gain_error;

        // spread about the sweep's own point, so no arc wraps
        error = wrap(error - reference);
        if (error < low) low = error;
        if (error > high) high = error;
      end
      if (high - low > phase_pp) phase_pp = high - low;
      low = 1e9;
      high = -1e9;
      for (int b = 0; b < STATES; b++) begin
        model.beam_gain(band, 0, a, b, re, im);
        if (level(re, im) < low) low = level(re, im);
        if (level(re, im) > high) high = level(re, im);
      end
      if (high - low > gain_pp) gain_pp = high - low;
    end
    $fwrite(out, "figure map_phase_max_%0d_deg %.4f\n", tag, worst_phase);
    $fwrite(out, "figure map_gain_max_%0d_db %.4f\n", tag, worst_gain);
    $fwrite(out, "figure cross_phase_pp_%0d_deg %.4f\n", tag, phase_pp);
    $fwrite(out, "figure cross_gain_pp_%0d_db %.4f\n", tag, gain_pp);
  endtask

  // -------------------------------------------------------------------------
  // Four-element array
  // -------------------------------------------------------------------------
  // Half-wavelength spacing at the band's own frequency. Element n needs
  // a phase of -n*180*sin(theta0) degrees: 8n states for beam A at -30
  // degrees and -8n for beam B at +30 degrees, so no state is rounded. Each
  // element's beam sees the other beam's state at that element.

  real element_re [2][ELEMENTS];
  real element_im [2][ELEMENTS];

  function automatic real pattern(input int beam, input real angle);
    real psi, re, im;
    re = 0.0;
    im = 0.0;
    for (int n = 0; n < ELEMENTS; n++) begin
      psi = n * PI * $sin(angle * PI / 180.0);
      re += element_re[beam][n] * $cos(psi) - element_im[beam][n] * $sin(psi);
      im += element_re[beam][n] * $sin(psi) + element_im[beam][n] * $cos(psi);
    end
    return level(re, im);
  endfunction

  task automatic array_figures(input int band);
    int  state_a, state_b, steps, tag;
    real re, im, angle, value, peak [2], peak_angle [2], target [2];
    tag = band == 0 ? 28 : 39;
    target[0] = -30.0;
    target[1] = 30.0;
    for (int n = 0; n < ELEMENTS; n++) begin
      state_a = (8 * n) % STATES;
      state_b = (STATES - 8 * n) % STATES;
      model.beam_gain(band, 0, state_a, state_b, re, im);
      element_re[0][n] = re;
      element_im[0][n] = im;
      model.beam_gain(band, 1, state_b, state_a, re, im);
      element_re[1][n] = re;
      element_im[1][n] = im;
    end

    steps = $rtoi(180.0 / SCAN + 0.5);
    for (int beam = 0; beam < 2; beam++) begin
      peak[beam] = FLOOR_DB - 1.0;
      for (int k = 0; k <= steps; k++) begin
        angle = -90.0 + k * SCAN;
        value = pattern(beam, angle);
        if (value > peak[beam]) begin
          peak[beam] = value;
          peak_angle[beam] = angle;
        end
      end
    end

    for (int k = 0; k <= 360; k++) begin
      angle = -90.0 + k * 0.5;
      $fwrite(out, "array %0d %.4f %.4f %.4f\n", tag, angle,
              pattern(0, angle) - peak[0], pattern(1, angle) - peak[1]);
    end
    $fwrite(out, "figure array_pointing_error_%0d_a_deg %.4f\n", tag, peak_angle[0] - target[0]);
    $fwrite(out, "figure array_pointing_error_%0d_b_deg %.4f\n", tag, peak_angle[1] - target[1]);
    $fwrite(out, "figure array_peak_%0d_a_db %.4f\n", tag, peak[0]);
    $fwrite(out, "figure array_peak_%0d_b_db %.4f\n", tag, peak[1]);
    $fwrite(out, "figure array_leak_%0d_a_db %.4f\n", tag, pattern(0, target[1]) - peak[0]);
    $fwrite(out, "figure array_leak_%0d_b_db %.4f\n", tag, pattern(1, target[0]) - peak[1]);
  endtask

  // -------------------------------------------------------------------------
  // Run
  // -------------------------------------------------------------------------

  initial begin
    real quadrature;
    if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("out=%s", out_path)) begin
      $display("MODEL ERROR: +params=FILE and +out=FILE are required");
      $fatal(1);
    end
    model.load(params_path);
    out = $fopen(out_path, "w");
    if (out == 0) begin
      $display("MODEL ERROR: cannot write %0s", out_path);
      $fatal(1);
    end

    for (int band = 0; band < 2; band++) begin
      for (int beam = 0; beam < 2; beam++) begin
        model.quadrature_error(band, beam, quadrature);
        $fwrite(out, "figure quad_%0d_%s_deg %.4f\n", band == 0 ? 28 : 39, beam == 0 ? "a" : "b",
                quadrature);
        sweep_figures(band, beam);
      end
      cross_map(band);
      array_figures(band);
    end
    $fclose(out);
    $display("MODEL DONE");
    $finish;
  end

endmodule
