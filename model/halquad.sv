// ---------------------------------------------------------------------------
// halquad.sv    real-number model of the dual-beam channel
// ---------------------------------------------------------------------------
// Complex values are (re, im) pairs of reals. Tasks return through output
// arguments, because Icarus and Verilator both take those for reals.

module halquad;

  localparam int  STATES = 32;
  localparam int  TERMS  = 3;
  localparam real FULL   = 15.0;

  // -------------------------------------------------------------------------
  // Parameters, index [band][beam][iq]; band 0 = 28 GHz, 1 = 39 GHz
  // -------------------------------------------------------------------------
  real gbuf_re  [2];
  real gbuf_im  [2];
  real h0_re    [2][2][2];
  real h0_im    [2][2][2];
  real own_re   [2][2];
  real own_im   [2][2];
  real other_re [2][2];
  real other_im [2][2];
  real own2_re  [2][2];
  real own2_im  [2][2];
  real w_re     [2][2][TERMS];
  real w_im     [2][2][TERMS];
  int  code     [2][STATES][2];

  // -------------------------------------------------------------------------
  // Parameter file
  // -------------------------------------------------------------------------
  // Every line is a name and two numbers, in the order model_fit.py writes
  // them. A name out of place or a short line stops the run.

  integer fd;
  reg [8*40-1:0] name;
  real first, second;

  task automatic read_value(input reg [8*40-1:0] wanted);
    integer count;
    count = $fscanf(fd, "%s %f %f\n", name, first, second);
    if (count != 3 || name != wanted) begin
      $display("MODEL ERROR: parameter file: expected %0s, read %0s (%0d fields)", wanted, name, count);
      $fatal(1);
    end
  endtask

  task automatic load(input reg [8*256-1:0] path);
    integer band, beam, iq, term, state;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("MODEL ERROR: cannot open %0s", path);
      $fatal(1);
    end
    read_value("halquad_model_parameters");
    if (first != 2.0) begin
      $display("MODEL ERROR: parameter file version %0f", first);
      $fatal(1);
    end

    for (band = 0; band < 2; band++) begin
      read_value("band");
      if (first != (band == 0 ? 28.0 : 39.0)) begin
        $display("MODEL ERROR: band %0f out of order", first);
        $fatal(1);
      end
      read_value("gbuf");
      gbuf_re[band] = first;
      gbuf_im[band] = second;
      for (beam = 0; beam < 2; beam++)
        for (iq = 0; iq < 2; iq++) begin
          read_value(beam == 0 ? (iq == 0 ? "h0_a_i" : "h0_a_q") : (iq == 0 ? "h0_b_i" : "h0_b_q"));
          h0_re[band][beam][iq] = first;
          h0_im[band][beam][iq] = second;
        end
      for (iq = 0; iq < 2; iq++) begin
        read_value(iq == 0 ? "own_i" : "own_q");
        own_re[band][iq] = first;
        own_im[band][iq] = second;
      end
      for (iq = 0; iq < 2; iq++) begin
        read_value(iq == 0 ? "other_i" : "other_q");
        other_re[band][iq] = first;
        other_im[band][iq] = second;
      end
      for (iq = 0; iq < 2; iq++) begin
        read_value(iq == 0 ? "own2_i" : "own2_q");
        own2_re[band][iq] = first;
        own2_im[band][iq] = second;
      end
      for (iq = 0; iq < 2; iq++)
        for (term = 0; term < TERMS; term++) begin
          if (iq == 0) read_value(term == 0 ? "w_i_0" : term == 1 ? "w_i_1" : "w_i_2");
          else         read_value(term == 0 ? "w_q_0" : term == 1 ? "w_q_1" : "w_q_2");
          w_re[band][iq][term] = first;
          w_im[band][iq][term] = second;
        end
    end

    for (band = 0; band < 2; band++)
      for (state = 0; state < STATES; state++) begin
        read_value(band == 0 ? "code_28" : "code_39");
        if (first != $rtoi(first) || second != $rtoi(second) || first > 15 || first < -15
            || second > 15 || second < -15) begin
          $display("MODEL ERROR: code %0f %0f out of range", first, second);
          $fatal(1);
        end
        code[band][state][0] = $rtoi(first);
        code[band][state][1] = $rtoi(second);
      end
    read_value("end");
    $fclose(fd);
  endtask

  // -------------------------------------------------------------------------
  // Cell weight against code
  // -------------------------------------------------------------------------
  // W(c) = w0 x + w1 x|x| + w2 x^3, x = c/15

  task automatic cell_weight(input int band, input int iq, input int c,
                             output real re, output real im);
    real x, term [TERMS];
    x = c / FULL;
    term[0] = x;
    term[1] = x * (x < 0.0 ? -x : x);
    term[2] = x * x * x;
    re = 0.0;
    im = 0.0;
    for (int k = 0; k < TERMS; k++) begin
      re += w_re[band][iq][k] * term[k];
      im += w_im[band][iq][k] * term[k];
    end
  endtask

  // -------------------------------------------------------------------------
  // Beam gain
  // -------------------------------------------------------------------------
  // G = gbuf * sum over cells of h0 * (1 + own |x| + other |x_other| + own2 x^2) * W(c_own)
  // with x = c_own/15 and x_other = c_other/15
  // The load factor is the cross-beam term: both beams' quads at one filter
  // tap load it, so beam A's transfer moves with beam B's code.

  task automatic beam_gain(input int band, input int beam, input int state, input int other_state,
                           output real re, output real im);
    real load_re, load_im, t_re, t_im, w_r, w_i, p_re, p_im;
    int  c_own, c_other;
    re = 0.0;
    im = 0.0;
    for (int iq = 0; iq < 2; iq++) begin
      c_own   = code[band][state][iq];
      c_other = code[band][other_state][iq];
      load_re = 1.0 + (own_re[band][iq] * (c_own < 0 ? -c_own : c_own)
                       + other_re[band][iq] * (c_other < 0 ? -c_other : c_other)) / FULL
                + own2_re[band][iq] * c_own * c_own / (FULL * FULL);
      load_im = (own_im[band][iq] * (c_own < 0 ? -c_own : c_own)
                 + other_im[band][iq] * (c_other < 0 ? -c_other : c_other)) / FULL
                + own2_im[band][iq] * c_own * c_own / (FULL * FULL);

      // gbuf * h0 * load
      t_re = gbuf_re[band] * h0_re[band][beam][iq] - gbuf_im[band] * h0_im[band][beam][iq];
      t_im = gbuf_re[band] * h0_im[band][beam][iq] + gbuf_im[band] * h0_re[band][beam][iq];
      p_re = t_re * load_re - t_im * load_im;
      p_im = t_re * load_im + t_im * load_re;

      cell_weight(band, iq, c_own, w_r, w_i);
      re += p_re * w_r - p_im * w_i;
      im += p_re * w_i + p_im * w_r;
    end
  endtask

  // -------------------------------------------------------------------------
  // Filter quadrature
  // -------------------------------------------------------------------------
  // Phase of the Q pair's transfer over the I pair's, less 90 degrees, with
  // every quad at code 0

  task automatic quadrature_error(input int band, input int beam, output real degrees);
    real i_re, i_im, q_re, q_im;
    i_re = h0_re[band][beam][0];
    i_im = h0_im[band][beam][0];
    q_re = h0_re[band][beam][1];
    q_im = h0_im[band][beam][1];
    degrees = $atan2(q_im * i_re - q_re * i_im, q_re * i_re + q_im * i_im) * 180.0 / 3.14159265358979 - 90.0;
    if (degrees <= -180.0) degrees += 360.0;
  endtask

endmodule
