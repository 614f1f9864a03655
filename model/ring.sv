// ==============================================================================
// ring.sv   Ring oscillator, tuning law by band and vctrl
// ==============================================================================
`timescale 1ps/1fs

module ring_model #(
  parameter bit PARKED = 1'b0
) (
  input  logic [5:0] band,
  input  real        vctrl,
  output logic       tap0
);
  import model_params::*;

  localparam int BANDS  = 64;
  localparam int POINTS = 16;

  // Table 0 from +params, table 1 from +params_hot when given
  localparam int TABLES = 2;

  real volts [0:TABLES*BANDS*POINTS-1];
  real table_hz [0:TABLES*BANDS*POINTS-1];
  real slopes [0:TABLES*BANDS*POINTS-1];
  int  count [0:TABLES*BANDS-1];
  bit  two_tables = 1'b0;

  // Testbench controls: frequency factor, a pending phase retard in cycles,
  // and a halt for runs that drive the feedback clock from the testbench.
  // PARKED holds the ring from time zero, so a testbench can start it later.
  // heat moves the ring from table 0 (0.0) to table 1 (1.0).
  real scale = 1.0;
  real heat = 0.0;
  real kick_cycles = 0.0;
  bit  park = PARKED;

  real frequency_hz;
  logic [5:0] held_band = 6'bxxxxxx;
  real held_vctrl, held_scale, held_heat;

  task automatic load(string file, int which);
    int fd, items, status, code;
    string line, key;
    real v, f;
    for (int b = which * BANDS; b < (which + 1) * BANDS; b++) count[b] = 0;
    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "ring: cannot open %s", file);
    while (!$feof(fd)) begin
      line = "";
      status = $fgets(line, fd);
      items = $sscanf(line, "%s %d %f %f", key, code, v, f);
      if (items >= 1 && key == "ring") begin
        if (items != 4 || code < 0 || code >= BANDS || f <= 0.0)
          $fatal(1, "ring: garbled table line: %s", line);
        code = code + which * BANDS;
        if (count[code] >= POINTS)
          $fatal(1, "ring: band %0d has more than %0d points", code, POINTS);
        volts[code*POINTS + count[code]] = v;
        table_hz[code*POINTS + count[code]] = f;
        count[code]++;
      end
    end
    $fclose(fd);

    // Every band at its own rising vctrl points
    for (int b = which * BANDS; b < (which + 1) * BANDS; b++) begin
      if (count[b] < 2)
        $fatal(1, "ring: band %0d has fewer than two vctrl points", b);
      for (int k = 1; k < count[b]; k++)
        if (volts[b*POINTS + k] <= volts[b*POINTS + k - 1])
          $fatal(1, "ring: the vctrl points of band %0d do not rise", b);
      knot_slopes(b);
    end
  endtask

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Slope at every point of a band: the parabola through the point and its
  // neighbours (the three end points at an end), limited to three times the
  // smaller chord beside it and zero where the chords change sign, so the
  // cubic between two points is monotone (minocta/modelfile.py, knot_slopes)
  function automatic void knot_slopes(int code);
    int base, last;
    real h0, h1, d0, d1, left, right, slope, bound;
    base = code * POINTS;
    last = count[code] - 1;
    for (int k = 0; k <= last; k++) begin
      if (last == 1) begin
        slopes[base + k] = (table_hz[base + 1] - table_hz[base]) / (volts[base + 1] - volts[base]);
        continue;
      end
      if (k == 0) begin
        h0 = volts[base + 1] - volts[base];
        h1 = volts[base + 2] - volts[base + 1];
        d0 = (table_hz[base + 1] - table_hz[base]) / h0;
        d1 = (table_hz[base + 2] - table_hz[base + 1]) / h1;
        slope = ((2.0 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        left = d0;
        right = d0;
      end else if (k == last) begin
        h0 = volts[base + k - 1] - volts[base + k - 2];
        h1 = volts[base + k] - volts[base + k - 1];
        d0 = (table_hz[base + k - 1] - table_hz[base + k - 2]) / h0;
        d1 = (table_hz[base + k] - table_hz[base + k - 1]) / h1;
        slope = ((2.0 * h1 + h0) * d1 - h1 * d0) / (h0 + h1);
        left = d1;
        right = d1;
      end else begin
        h0 = volts[base + k] - volts[base + k - 1];
        h1 = volts[base + k + 1] - volts[base + k];
        d0 = (table_hz[base + k] - table_hz[base + k - 1]) / h0;
        d1 = (table_hz[base + k + 1] - table_hz[base + k]) / h1;
        slope = (h1 * d0 + h0 * d1) / (h0 + h1);
        left = d0;
        right = d1;
      end
      bound = 3.0 * (magnitude(left) < magnitude(right) ? magnitude(left) : magnitude(right));
      if (left * right <= 0.0 || slope * left <= 0.0)
        slope = 0.0;
      else if (slope > bound)
        slope = bound;
      else if (slope < -bound)
        slope = -bound;
      slopes[base + k] = slope;
    end
  endfunction

  // Cubic between the points of a band, held at its end frequencies
  function automatic real tuning_in(int which, int code, real v);
    int base, k;
    real h, t, f0, f1;
    code = code + which * BANDS;
    base = code * POINTS;
    if (v <= volts[base])
      return table_hz[base];
    if (v >= volts[base + count[code] - 1])
      return table_hz[base + count[code] - 1];
    k = 0;
    while (v > volts[base + k + 1]) k++;
    h = volts[base + k + 1] - volts[base + k];
    t = (v - volts[base + k]) / h;
    f0 = table_hz[base + k];
    f1 = table_hz[base + k + 1];
    return (2.0*t*t*t - 3.0*t*t + 1.0) * f0 + (t*t*t - 2.0*t*t + t) * h * slopes[base + k]
         + (3.0*t*t - 2.0*t*t*t) * f1 + (t*t*t - t*t) * h * slopes[base + k + 1];
  endfunction

  function automatic real tuning(int code, real v);
    if (!two_tables)
      return tuning_in(0, code, v);
    return (1.0 - heat) * tuning_in(0, code, v) + heat * tuning_in(1, code, v);
  endfunction

  // Frequency taken at every edge, so the phase advances by f dt each half cycle
  initial begin
    real wait_s;
    string hot;
    load(path(), 0);
    if ($value$plusargs("params_hot=%s", hot)) begin
      load(hot, 1);
      two_tables = 1'b1;
    end
    tap0 = 1'b0;
    forever begin
      if (park) begin
        tap0 = 1'b0;
        wait (!park);
      end
      // The cubic is evaluated again only when its inputs move
      if (band !== held_band || vctrl != held_vctrl || scale != held_scale || heat != held_heat) begin
        held_band = band;
        held_vctrl = vctrl;
        held_scale = scale;
        held_heat = heat;
        frequency_hz = scale * tuning(band, vctrl);
      end
      wait_s = 0.5 / frequency_hz + kick_cycles / frequency_hz;
      kick_cycles = 0.0;
      #(wait_s * 1.0e12) tap0 = ~tap0;
    end
  end

endmodule
